# The logic's load model: two ngspice facts that broke its first forms

**What failed.** The load model of the logic's supply current (benches/loop.py,
LOGIC_CURRENT) must start on a clk_ctl edge that the closed loop only reaches during its
run, so its sources are set by `alter` in the pipe-mode session.
- First form: one PWL current source, written idle in the deck and set by `alter
  @ilog[pwl] = [ ... ]` with the cycle's points for the rest of the run. ngspice 45 answered
  "alter: too many args." for 3,000 points, also when the deck's placeholder held as many
  points; the source stayed at its placeholder (a scratch deck, 2026-12-20).
- Second form: one PULSE source a row, triangles of `pulse(0 I td dt dt 0 T)`. In the first
  test (tests/test_logic_load.py) the current rose to the sum of every row (38 mA where the
  cycle's rows are 0.5 to 10 mA) and stayed there.

**Cause.** `alter` of a vector parameter takes a bounded number of values. A PULSE width of 0
is read as "not given", and its default is the run's length: every triangle became a step
that never fell.

**Fix.** One PULSE source for each row that carries at least a tenth of the mean (35 of 200),
each with a top of 1 fs (`PULSE_TOP`), each set by a short `alter` of its 7 values; the
quiet rows' mean is one more source, a step that holds. tests/test_logic_load.py runs the
sources in a pipe-mode ngspice session, starts them by their alters and compares the current
with `logic_load_current`, the function whose power the lock bench takes out of total_mw.
