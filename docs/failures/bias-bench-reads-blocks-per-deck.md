# Bias bench: a run that spans an edit of the block mixes two designs

**What failed.** A three-corner run of benches/blocks/bias_tb.py was started on the
unchanged bias_cgm, and the block's file was edited while it ran. The tt corner's operating
point came from the old design and its mismatch samples from the new one (the mismatch
spread read 1.3 % where the old design gives 5.8 %).

**Cause.** Outside signoff the bench writes its leaf netlist from analog/*.spice again for
every deck, so each deck simulates the file as it is at that moment.

**Fix.** The run was stopped and made again from a second checkout of the unchanged commit;
a bench run for a figure is made from a commit that nothing edits while it runs.
