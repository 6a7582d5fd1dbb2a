# Two-run loop bench over its CPU target

The first two-run loop bench took 2519 s of CPU at tt (`make lock` in a clean clone, which runs `signoff sim signoff/aubclk.toml loop --corner tt`), more than the whole 1.4 us transistor loop, so CI kept the whole loop, which then ran past its time-out. The block runs took 529 s, mostly the two tuning runs of the vco parent with its loads (a band search at vdd/2 and five bands at four vctrl levels), each with a 200 ns start. The three settling runs took 911 s for 160 reference cycles with a largest step of 20 ps, and the edge points at tt needed a second run of 320 cycles. The transistor part took 1078 s for a 44 ns pre-run and two runs of ten reference cycles.

Four changes brought the bench within a CI slot. The tuning runs start for 40 ns instead of 200 ns. After 40 ns the tank's bias nodes still move the frequency by about 3e-5 in 10 ns, well inside the tuning run's own start check, and the settling run needs the slope of a band more than its last MHz. The settling runs use trtol = 1 with a largest step of 100 ps (loop-settling-time-step.md), and run 224 cycles first at the edge points, so that those at tt settle without a second run, and 160 at the centre point, which the transistor runs wait for. The pre-run is 30 ns. Independent decks run side by side, each in a folder of its own: the band search beside the short block runs, the two halves of the tuning fit, the three settling runs, and the leading and lagging runs, which start as soon as the centre point has settled.

In the CI run of commit a36c9e5 the loop bench started 12.4 minutes into the sign-off, behind the buffer bench's 33 runs, and took 23.0, 22.5 and 25.6 minutes at tt, ss and ff. At ff the pump curve, which started only when an edge settling run had ended, ended 1.5 minutes after the ten-cycle runs. The bench now starts every run once its inputs are there, gives a freed slot to the chain of band search, tuning fit, centre settling run, pre-run and ten-cycle runs first, takes the pump currents, hold path and vctrl load for the model beside the long runs, and runs ten copies in the pump curve. The chain itself is unchanged. Replayed on the run times of that CI run, the new order gives 22.6, 21.8 and 23.5 minutes, and on an idle machine `signoff sim signoff/aubclk.toml loop --corner tt` took 2438 s of CPU against 2498 s before (netlists of commit e882bdd).
