# Detector power-up state pulled vctrl down

In the first 20 ns timing run of the transistor loop, vctrl fell from its 0.68 V preset to 0.24 V before any reference edge arrived.

The detector's state nodes are dynamic, and with ref and fb both low the operating point settled with dn asserted. The pump then sank its full current, which drops vctrl by the current times the filter resistor at once and drains C1 afterwards. The loop decks now preset both state nodes of the detector high (up and dn low) with `.ic`, as a reset would leave them. In the product the sequencer holds the pump off with hold until the band is chosen, so the state at release is set by the first reference edge.
