# Anchoring the Cp2 split record

The first version of `make model-cp2-split` scaled the nonlinear term of the fitted M2 drain charge (cj) in the model and the drain diffusions on D2 (ad and pd) by the same factor on transistors. The two transistor runs then disagreed with the model: at a nominal 20 % share the steady drain peak was 6.76 V on transistors against 7.44 V in the model, and at 50 % it was 6.18 V against 7.73 V, with the transistors' drain at 0.8 and 1.6 V at turn-on.

The cause was the definition of the junction. The drain-charge fit of the model bench puts the nearly constant part of the diffusion capacitance into cds, together with the extracted wiring, so cj at VDD2 (76 fF at tt) is only about half of what the diffusion adds there (145 fF). Scaling ad and pd therefore added about twice the capacitance that the MIM was cut by, and the transistor runs were detuned.

The record now measures the diffusion itself. It simulates the extracted core and a copy with every D2 diffusion 20 times larger at 55 drain voltages, fits the difference per unit of scale with the drain-charge equation, and adds the extra diffusion in the model as a switch with no channel. Both anchors then agree with the model within 0.15 % on the drain peak and 0.12 points on efficiency.
