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

The phases bench met the same timeouts in the logic at slow: ctrl in Icarus, fed with each mismatch sample's measured curves, had not finished after 40 ms in three of six trims at 2.4 and 3.2 GHz, because the drawn buffer's step at slow is 1.1 to 1.3 ps against the held 1 ps. The logic now holds the learnt step at no more than 2 ps of counts and allows 128 decisions, as the runs above suggest, and the model trim follows it. The wider dead band was not taken.
