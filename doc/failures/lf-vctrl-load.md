# Loop filter: vctrl load larger than planned

The pump bench at tt measured 0.64 pF on vctrl from the varactor, the pump's drains and vmon (cvctrl_pf, 0.636 pF at ss and 0.654 pF at ff), where the plan allowed 0.3 pF. With the planned 0.85 pF plate the total C2 came to about 1.49 pF and C1/C2 to about 20, which costs phase margin.

The C2 plate was cut to 0.50 pF, so the total stays near 1.15 pF and C1/C2 near 26. Most of the load is the varactor, which sets Kvco and was left as it is. With the present tank the pump bench reads 0.53 pF at tt, 0.59 pF at ss and 0.46 pF at ff, so C2 is 1.0 to 1.1 pF in all.
