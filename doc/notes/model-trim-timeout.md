# Model: trim ends in timeout under counting noise

The model trim (`model.trim.run_trim`) makes the decisions of the control logic and counts each 16K update as a multinomial draw. In the 200-seed sweep at 97.3 MHz, 23 of 600 trims ended in trim_fail with the cause timeout at a 1 ps code step, and 150 of 600 at a 1.44 ps step, which stands for the slow corner. Every trim that ended done was within 2 ps.

## Cause

A decision of 65,536 samples reads each edge with about 0.5 ps rms of counting noise against a dead band of half a step. A decision in which no phase moves is therefore rare, so the codes dither by one code around their target, the check decision is seldom reached, and the 64-decision limit runs out. At the 1.44 ps step it is worse, because the logic holds the measured step at no more than 1 ps of counts, so the dead band shrinks to about a third of the real step.

## Attempts

A variant of `run_trim` was run once by hand on 60 seeds and three rates (180 trims) with otherwise the same draws. These runs are not kept in the project.

| Change | Step | Timeouts | Worst spacing when done |
|---|---|---|---|
| none (rules of the logic) | 1 ps | 5 | 1.42 ps |
| limit of 128 decisions | 1 ps | 0 | 1.42 ps |
| dead band of 0.75 step in normal decisions, 0.5 in the check | 1 ps | 0 | 1.40 ps |
| none (rules of the logic) | 1.44 ps | 51 | 1.45 ps |
| limit of 128 decisions | 1.44 ps | 11 | 1.45 ps |
| no upper bound on the measured step | 1.44 ps | 0 | 1.83 ps |
| no upper bound, dead band of 0.75 step | 1.44 ps | 0 | 2.26 ps |

## Status

Open in the logic. Removing the 1 ps upper bound on the measured step (or raising it to the largest step the slow corner can give) and raising the limit to 128 decisions cleared every timeout in these runs without a spacing over 2 ps. The wider normal dead band must not be combined with an unbounded step, because it then leaves 2.26 ps.
