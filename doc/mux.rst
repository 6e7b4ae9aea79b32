Mux
===

The mux is not built yet. It connects one of four sensor pins to the
detector's input through a transmission gate, behind a series res_high_po
resistor and a pair of protection diodes, each channel in its own guard
ring.

Pin bias
--------

A deselected native switch conducts when its pin swings below ground, even
with its gate at 0 V, since the pin then acts as the switch's source. So
every pin, selected or not, is biased at half the supply by its source,
and the port table of the mux says so. The isolation bench drives the
deselected pins with 200 mV tones at half the supply, not with quiet pins.
