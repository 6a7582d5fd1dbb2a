# div_cml stays balanced in a noiseless transient

The CML divide-by-2 is symmetric, so the operating point puts both outputs of each latch at the same voltage, and ngspice has no noise to push it off that point. With no preset the differential output stayed below 0.1 uV for the whole run and nothing downstream toggled (scratch deck at tt, 4.6 GHz). Silicon leaves this point on device noise. Every deck that needs the divider to count must preset one latch state by .ic, and the divider bench does so through `preset` in bench/divider.py.
