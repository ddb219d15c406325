# phbuf_next: CML swing and conversion gain at slow

The load resistors of the trimmed CML stages are set by the step, which is the resistor times one unit, so the swing of those stages is paid for in tail current. The first cut used one minimum cap_cmim a unit (about 2.3 fF at slow), loads of about 0.5 kohm and 0.4 mA a stage. The second stage then swung 130 mV at tt, the self-biased inverter behind it about 150 mV, and the pin did not toggle at tt or slow.

Each unit is now two cap_cmim in series, about half the smallest legal capacitor, so the loads can be twice as large for the same step and the stage swings twice as far on the same current. The second stage swings about 160 mV a side at slow and code 0 on 0.25 mA.

Behind it, one self-biased inverter and one inverter at a fanout of 2.75 did not reach the rails at slow (za between 0.24 and 0.98 V, and the pin stuck at most codes). A third CML stage without trim (0.2 mA, about 2.5 kohm loads) raised the signal at the coupling capacitor only from 0.20 to 0.24 V peak to peak at slow for 0.3 mW, and was removed. Two small inverters after the self-biased one, the first equal to it so that its trip point is the level the bias holds, bring the signal to the rails at every corner for about 0.5 mW of both sides' crowbar current. How they are coupled now is in the note on offsets after the self-biased inverter.

The feedback resistor of the self-biased inverter was first an NMOS with its gate at vdd. It conducts more when the inverter's output is low, so it rectified the signal, and at tt ga settled at 0.767 V against a mean of 0.883 V on ya. The pin read 60 to 66% duty over the codes. A 15 µm rhigh in its place brought the pin at code 0 from 63.5 to 52.3% at tt with the same sizes.
