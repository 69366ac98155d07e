# Pulse-width generator: failures met in the first cut

Each entry was seen on the schematic of bias and pwgen, with PA core loads, in scratch benches.

## A starved stage driving a starved stage
A starved stage flips when its slow input reaches about one threshold, so the delay spread by
2.5 times over the corners. Each ramp is now read by a plain lvt inverter near vdd/2.

## Alternating n- and p-starved stages put both slow edges on one trig edge
With the line's stages alternating, every slow edge fell on the rising trig edge and none on the
falling one. Both stages are now starved on both sides.

## Keeper in a C-element detector
The detector's output stuck at 0.7 V at ss_cold. The C-element was dropped for a static XOR.

## Window memory after idle
The first window after idle was 130 ps longer, because the end of each ramp crept through a
weakly-on starving device. Finisher devices driven by the read inverter take the node to its rail.

## Slow read inverters at ss_cold and their leakage at ff_hot
Standard-Vt read inverters doubled the read delay against tt at ss_cold. They are lvt at L 0.5,
because lvt at L 0.35 leaked 400 nA/um at ff_hot. Plain pfets are hvt, which took the idle
current of the pwgen at ff_hot from 2.5 uA to under 0.1 uA.

## t_off of 11 ps at ff_hot
The NOR gate for pc was slower than the NAND for pa_en. Both now come from NAND gates with their
own delay chains.

## Complement split by a pass gate against an inverter
This left 25 to 30 ps between the true and complement outputs at ss_cold. Weak cross-coupling
of each split pair brought it to 13 to 24 ps, still above our 6 ps target at ss_cold.

## Time step too small at the stop time
ngspice stopped with "timestep too small" when the stop time was a whole number of steps. The
trim benches move the stop time off the step grid.

## t_on shorter than the splitter's delay
See the note on the first RF lobe. t_on is now set by six delay inverters instead of two.
