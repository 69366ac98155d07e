# The first RF lobe stretched with the trigger phase

## What we saw
With the splitter and PA core driven by ideal window edges (pc rising, pa_en 65 ps later), the
band rejection at tt moved between 14.4 and 20.9 dB as the DCO's phase at the trigger moved over
a period. At the bad phases the first lobe at the antenna lasted a whole RF period.

## Cause
The splitter's output is held low until pc rises and then needs its own delay (gate NAND and
three driver stages, about 80 ps at tt) before it follows the DCO. A mux edge that falls just
after the release is swallowed. When pa_en rose inside that gap, the PA drove one level for up
to a period, which leaves the charge of a partial period in the low band.

## Fix
pa_en must rise only once the splitter output follows the DCO, so t_on is set longer than the
splitter's gate-to-output delay. With t_on of 150 ps and a window of exactly seven periods the
same bench gave 16.8 to 23.7 dB over four phases.

In the whole transmitter at tt, with t_on from six delay inverters in the pulse-width generator,
the pulse bench's worst window gives 20.9 dB (CI sign-off run).
The pwgen_check bench gives t_on of 219 to 225 ps at tt. This is above the 30-100 ps of the first
budget for t_on, deliberately: no locked row bounds t_on, and a shorter one brings the stretched
first lobe back.
