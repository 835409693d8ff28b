* For decks that release PD at 0.2 us. The logic's reset comes free between 0.26 us (fast) and 0.37 us (slow),
* where sar_io's Schmitt trigger switches. With steps of up to 5 ns and nothing else there, ngspice stopped at that
* trip with 'timestep too small' in one mismatch sample of the codes deck at typ, where steps of up to 2 ns had
* passed. This source drives nothing in the macro: the corners of its 100 pulses put a breakpoint at least every
* 0.9 ns from 0.22 to 0.42 us (a pulse of zero width gave ngspice 45 no breakpoints after the first few).
vsteps steps 0 pulse(0 1 0.22u 0.9n 0.9n 0.2n 2n 100)
rsteps steps 0 1meg
