# pump: low-pass filter loaded vctrl

To keep the ripple away from the trim amplifier, its vctrl input was taken through an rppd of about 21 kΩ and a 1.9 pF cap_cmim. That capacitor charged with vctrl at loop frequencies and took about 9 fC of every 100 fC pulse, which made it part of the loop filter's C2 (1.2 pF).

The filter was removed once the trim authority was limited, and the amplifier gate now sits on vctrl directly. The pump adds 126 fF to vctrl at 100 MHz.
