# Design failure: header widths beyond the model bins

The first power_down netlist drew HP1 as one pfet_g5v0d10v5 of 6000 um and HP2 as one of 3500 um. The kit's binned models for this device end near 1000 um of total width, so no bin covered the request and ngspice could not select a model.

Cause: the header width came from the DC drop budget alone, without reading the bin table of the device.

Fix: each header is a 1000 um (HP1) or 700 um (HP2) device with 100 or 70 fingers, repeated with the xschem `mult` property (six and five copies). A one-device check at tt showed that the drain current scales with `mult`, so the drop budget holds as computed. The size comments beside both devices say so.
