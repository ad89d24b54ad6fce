# Logic bench set-up failures

## The clock of the first test only

The first run passed its first scenario and failed every other one at 0 ns with "the simulation ended prematurely". cocotb 2 ends every task that a test started when the test ends, the clock included, so the later tests ran with no clock and no events. Each scenario now starts its own clock in Loop.begin.

## PYTHONPATH from the runner

With --params the simulator's Python could not import the scenarios module. cocotb's runner sets PYTHONPATH for the simulator to its own sys.path and drops the one given in extra_env. The bench only worked without --params because reading the typical law had put tests/logic on sys.path by chance. benches/logic_bench.py now puts the project root and tests/logic on sys.path before it calls the runner.

## Register writes one edge late

The register scenario read N back as 25, the value of its last write to a pump entry. A write set in one step is taken by the next rising edge, and the read that followed set the address before that edge. The scenario now steps once more after its last write.

## Window after displaced reference edges

The first wide-comparison scenarios displaced 3 and 4 reference edges by 2 ns and expected exactly 3 and 4 wide comparisons. The plant showed 5 and more, because the loop's own response to a 2 ns error keeps the error above the 300 ps threshold for several cycles after the edges return, so the 3-edge case restarted as the rule says it must. A single edge 2 ns off gives the windows 1, 0, 1, 1, never 4 in a row. The 3 and 4 comparison cases now displace the edges by 0.6 ns, which gives exactly 3 wide comparisons and 7 for 4 edges, and the 2 ns cases displace one edge and check that the detector counted it.

Under the slip rule the same cases check that none of these wide comparisons restarts calibration, and two more with the fast thresholds check that the 2 ns edge is one slip that the detector counts (logic-loss-of-lock.md).
