# Loop bench: the run's form chosen by the machine's load

The loop bench chose between the whole transistor run and the two-run form from the CPU time of its forced run, scaled to the length of the whole run, against a limit of 30 CPU minutes. Every sign-off run until then had predicted more than 30 minutes at every corner, so every one had used the two-run form.

## Cause

CPU time is not a property of the deck alone. On a shared machine it grows with the load, through cache and memory contention. In a clean-clone sign-off run of commit 04babcf, the simulations were held to the number of cores and nothing else ran on the machine. The forced run at tt then predicted 25.3 CPU minutes, and the bench ran the whole deck of 80 reference cycles in place of the two-run form. Its figures came from another run than at the other corners, and its CPU time grew by about 20 minutes. The verdict and the figures could thus follow the load of the machine.

## Fix

The bench now runs the two-run form unless the form is asked for (`--form whole` or `--form auto` by hand). Its default no longer depends on any measured time.
