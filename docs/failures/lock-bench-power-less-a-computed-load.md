# Lock bench: total_mw took off a load power computed in Python

**What failed.** total_mw was the supplies' power less the logic's load model's power, and
that power was computed in Python from the model's rows and the start time the bench had
asked for. An `alter` of the model's sources that failed without an error would have taken
some 3 mW off that the run never drew.

**Cause.** The bench trusted what it had asked the simulator to do instead of reading what it
did.

**Fix.** The load model's sources sit behind one 0 V source, vlgm (benches/loop.py,
LOAD_METER); the bench saves i(vlgm) and takes off the mean of i(vlgm) (v(vddl) - v(vss)) over
the locked tail (lock.load_power). tests/test_logic_load.py checks in ngspice that the meter
reads the model's current.
