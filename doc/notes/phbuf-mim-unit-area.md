# phbuf: the minimum cap_cmim fails the kit's area rule

The trim units were drawn as the kit's smallest cap_cmim, 1.14 µm square. The KLayout deck of the kit flagged every one of them under MIM.f (at least 1.30 µm² of MIM per device), because 1.14 µm by 1.14 µm is 1.2996 µm². Magic's own generator refuses a side under 2 µm, so it gave no guidance on this size.

The units are now 1.145 µm by 1.14 µm (1.305 µm²), the smallest legal size on the 5 nm grid, in the layout and in the schematic alike. The unit is 0.44% larger than before, which moves every trim step by about the same fraction.
