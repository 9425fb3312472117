* Bench clock (specification, Part 2; architecture, "One stage"): 5 MHz, p1 high 0..97.5 ns and
* p2 high 100..197.5 ns with 2.5 ns gaps, p1e/p2e fall 1 ns before p1/p2, 0.2 ns edges, 0/vdd.
* Cycle n starts at n tper with p1 high; p1 and p1e are high at t = 0, so the operating point
* finds stages 1 and 3 sampling, with their summing nodes at vcmi.
* The ADC samples at the fall of p2e (tadc, the middle of that edge), 1 ns before stage 3 opens
* its loop on the fall of p2.
* Every bench runs this clock. The settling bench's reference (benches/settle.py) replaces these
* four sources by PWLs with the same phases, its last three cycles stretched tenfold
* (stretched_clock in benches/pgadeck.py, which checks that it finds each source here).
.param tper=200n
.param tadc={196.5n-0.1n}
vp1  p1  0 pulse({vdd} 0 {97.5n-0.2n} 0.2n 0.2n {102.5n-0.4n} 200n)
vp1e p1e 0 pulse({vdd} 0 {96.5n-0.2n} 0.2n 0.2n {103.5n-0.4n} 200n)
vp2  p2  0 pulse(0 {vdd} 100n 0.2n 0.2n {97.5n-0.4n} 200n)
vp2e p2e 0 pulse(0 {vdd} 100n 0.2n 0.2n {96.5n-0.4n} 200n)
