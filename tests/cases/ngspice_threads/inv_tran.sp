* Damaged-case bench of tests/test_ngspice_threads.py: an inverter transient, long enough
* (20 ns at 1 ps) that ngspice's OpenMP threads live for a few hundred ms after they start.
* {lib} is filled in by the test (the kit's combined sky130.lib.spice).
.lib {lib} tt
Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 1n 50p 50p 1n 2n)
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cl out 0 5f
{control}
.end
