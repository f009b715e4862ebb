# Design failure: singular operating point at the element

The first burst run of the assembled chain stopped at the operating point with a singular matrix at the element node.

Cause: the element side of the series resonator and the L-match is joined only by capacitors (C0 of the Butterworth-Van Dyke model, the series capacitor, the shunt capacitor of the match), so the node had no DC path to ground. In the board this node is held by the element's own leakage and the probe.

Fix: benches/board.sp ties the element to ground with 1 MOhm. At 33 MHz this is about 500 times the 2 kOhm load and moves no figure by more than its print resolution, and it gives the node the DC reference that the board has. The same resistor drains the DC step that the D2 average puts on the element at wake, one of the reasons that the element figure is taken as half the peak-to-peak voltage of each trigger cycle.
