# Settling run's oscillator against the model's

The settling run of the loop bench replaces the ring and dividers by a phase integrator whose rate follows a PWL table of the band's tuning curve. The table held only the fitted points (seven vctrl points a band), so between them the deck's ring followed straight segments, while the model, compared with the same run, follows a monotone cubic through the same points. Near the preset the two differed by 316 ppm at fast and 2.4 GHz (157 ppm at 3.2 GHz). The model then settled with its C1 plate 0.68 mV higher than the deck, and once the comparison of model and transistors read both traces from their common first sample instead of from their final values, that offset read 13.0% at fast and 2.4 GHz and 18.1% at slow and 3.2 GHz.

The table now samples the model's own curve at 61 points over the fitted span (`wimquad.loop.model_table`), so the deck's oscillator and the model's differ only by the PWL error of that grid. The preset is unchanged. The settling runs of the loop bench runs below were repeated with the new table on the same fits and netlists (`signoff sim signoff/wimquad.toml loop` at each corner before the change, settling run alone after it):

| Corner, rate | Model against settling run, before | After | Settle time before and after | Largest held error before and after |
|---|---|---|---|---|
| tt, 2.4 GHz | 10.11% | 1.44% | 410 and 410 ns | 16.1 and 15.8 ps |
| tt, 3.2 GHz | 8.34% | 1.37% | 440 and 430 ns | 16.7 and 16.2 ps |
| slow, 2.4 GHz | 7.17% | 1.18% | 460 and 460 ns | 21.5 and 21.0 ps |
| slow, 3.2 GHz | 18.09% | 2.24% | 510 and 500 ns | 26.3 and 25.3 ps |
| fast, 2.4 GHz | 13.02% | 1.63% | 370 and 360 ns | 11.4 and 11.3 ps |
| fast, 3.2 GHz | 6.93% | 1.85% | 370 and 370 ns | 12.4 and 12.4 ps |
