# Loop preset lost with uic

The behavioural development loop first ran with `tran ... uic` and `.ic` on vctrl and on the filter's integrating plate. vctrl started at 0 V instead of its preset, the detector began with dn asserted, and the loop slipped four cycles before it settled.

The cause is that with `uic` ngspice takes the initial voltage of each capacitor from its own IC parameter, and cap_cmim is a kit subcircuit whose internal capacitor never sees the node `.ic`. Without `uic`, the `.ic` values are held during the operating point and released at the first step, so both plates start at the preset. Every loop deck now runs without `uic`.
