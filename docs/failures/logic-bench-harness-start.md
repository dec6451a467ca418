# Logic bench: six of seven cases ended at once, and the plant was not found

**What failed.** The first runs of benches/logic/bench.py: (1) every case's import failed with
"No module named 'model'"; (2) once fixed, the first case ran and the six after it failed at
0 ns with "the simulation ended prematurely ... is your clock running?".

**Cause.** (1) cocotb's runner (cocotb_tools.runner, 2.1.0) hands the simulator's Python its
own process's sys.path as PYTHONPATH and drops the PYTHONPATH given in extra_env. (2) cocotb
ends every task a test started when that test ends, the clock's too; the harness started the
clock only once.

**Fix.** bench.py puts benches/logic and the project's root on its own sys.path before it
calls the runner; harness.Loop.start() starts the clock again whenever the previous test's
clock task is done. Both are in the bench's code; a case that cannot run still counts as a
failure (bench.read_results).

**Run that showed it.** `python3 benches/logic/bench.py --workdir DIR` while the bench
was written (its cases.log and results.xml).
