# logic bench: reset test lost when benches ran at once

In the sign-off runs of `.ci/run` on aff7f2e and e708bc8 the logic bench stopped with "the reset test did not run", so logic_bench and logic_reset had no figure, while the same bench passed when run alone. The model bench also runs the logic, for its cold start at each rate, and every run of `python3 -m logic.run` built and simulated in the one folder build/logic. With the model bench running at three corners beside the logic bench, one run rebuilt the simulator and emptied the results file under another, so the cases that had finished were lost. The logic fault then read as one that can catch nothing, because its bench failed on the clean copy too.

Each run now builds in a folder of its own. Under a sign-off run that is the bench's own folder, and the model bench gives each cold start a folder of its own inside it. build/logic stays the folder of a run by hand.
