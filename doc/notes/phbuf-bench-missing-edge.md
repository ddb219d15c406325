# phbuf: trim bench hung on a missing edge

The first runs of the trim range bench on the extracted buffer at slow never finished. At the last codes the pin had stopped toggling (see the note on the drawn loads), so the measure of the output edge failed and left its start value of -1 s. The unwrapping loop then added one period at a time to a delay of about -1 s and ran for billions of passes.

A code whose edges are not all found now keeps the previous code's rise and fall delays and is counted in meas_fails, and the unwrapping runs only on codes with every edge found. Any failed code sets trim_range_ps to 0 and step_max_ps to 1000 ps, so the rows fail instead of reading a value from a broken sweep.
