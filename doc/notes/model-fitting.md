# Fitting the smooth switch

Four things went wrong on the way to the first model bench at tt. Each is listed with its cause and fix.

## Saturated channel

The first channel had only a conductance and a saturation voltage asat·vov. At Vds of 3 V the M2 fit missed the simulation by 40 %, because the g5v0d10v5 device saturates by velocity and its drift region, so its saturation current grows almost linearly with overdrive and still rises with Vds. The saturation voltage was given a limit (vov/(1 + vov/vc)) and the current a channel-length term (clm), which brought M2 within 11 % over the whole grid and within about 5 % at the small Vds where it conducts in the burst.

## Gate-drain charge

A gate-drain charge of Vgd alone missed −∂Qg/∂Vd by 19 % of full scale. The simulation shows the channel's drain share appearing when Vds falls below about half the overdrive, so at Vds of 1 V it appears near Vgs of 2.6 V, not 1.7 V. The argument of that charge became Vgs − kgd·Vds, and the fit finds kgd near 2.2 at every corner, which leaves the gate charge within 7 % of full scale.

## Fit conditioning

With capacitances in farads next to voltages of order one, the least-squares search for the clamp gate charge walked off to picofarads of nonsense. The fits now work in pF and return farads, and every fit starts from the measured plateaus.

## Trapezoidal ringing

Both burst runs first took 114,000 accepted and 51,000 rejected steps, about 9 ps each, because the 0.5 nH and 0.2 pF pin networks of benches/board.sp ring near 16 GHz under the trapezoidal rule. The model run was 17.8 s against 65 s on transistors. Gear integration in the model run takes a quarter of the steps (3.3 s) for figures within 0.05 % of the trapezoidal run. The transistor run keeps the default method, as the other benches do.
