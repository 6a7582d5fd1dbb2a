# Acquisition wait shorter than the settling after a retry

The lock flag comes a fixed number of ref2 cycles after the frequency verdict passes, so the lock time could not show a loop whose phase had not settled. The cocotb cases now record the model's phase error (fb minus ref) at every reference edge, and a lock time is the later of the flag and the moment from which the error stays within 50 ps to the end of the case.

Retries were added on each fitted set at 121.9, 125 and 128.1 MHz. The search keeps a band whose target lies 0.2 steps past its reach at a rail, and the first verdict moves one code into a band that locks one step from its hold point. With the acquisition wait of 128 cycles the ss fit settled 2.05, 2.13 and 2.12 us after the band change for a retry from the high rail (bands 3 to 2, 1 to 0 and 1 to 0), while the wait lasts 2.10, 2.05 and 2.00 us at those references. The verdict window therefore opened before the phase had settled. The tt and ff fits settled within 1.59 us and 1.37 us (model, `python3 -m tb.lock_time tests/cases/loop_params_CORNER.json build/sim/lock-CORNER` on the sets fitted by the model bench on commit fd0069c, RTL of commit e81e319).

The acquisition wait was raised from 128 to 176 cycles, which lasts 2.75 us at 128.1 MHz and 2.89 us at 121.9 MHz. With it the slowest settling is 2.14 us after the band change (ss, high rail, 125 MHz), and the latest lock with one retry is 24.21 us, the flag of the retry from the low rail at 121.9 MHz on the tt and ss fits. The same runs on the new RTL give every cold start a flag of at most 19.20 us with the phase settled by 15.60 us.
