* ============================================================================
* strobe_steps.inc    Breakpoints through every decision window
* ============================================================================
* The including deck sets strobe_steps_from to a falling clock edge.

* A point every 0.2 ns from 0.8 to 4.8 ns after each falling clock edge,
* from strobe_steps_from on, where the comparator is strobed and its latch
* regenerates. At the benches' 1 to 2 ns steps the latch got about four
* points, and at ff_hot some decisions went against the sign of their
* input. The source only sets breakpoints. Its value is the time into the
* window, in ns.
VSTEP strobe_steps 0 pwl(0n 0 0.8n 0.8 1.0n 1.0 1.2n 1.2 1.4n 1.4 1.6n 1.6
+ 1.8n 1.8 2.0n 2.0 2.2n 2.2 2.4n 2.4 2.6n 2.6 2.8n 2.8 3.0n 3.0 3.2n 3.2
+ 3.4n 3.4 3.6n 3.6 3.8n 3.8 4.0n 4.0 4.2n 4.2 4.4n 4.4 4.6n 4.6 4.8n 4.8
+ 100n 0) td={strobe_steps_from} r=0
RSTEP strobe_steps 0 1meg
