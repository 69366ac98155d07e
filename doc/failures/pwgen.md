# Pulse-width generator: failures met

Each entry was seen on the schematic of bias and pwgen with the PA core as load, in the release
bench or in scratch decks built from it.

## Two windows of one die split by mismatch (R15)
The first cut timed a rising trig edge on the starving nfet of stage 1 and the pfet of stage 2, and
a falling edge on the other pair. Under mismatch the two windows of one die differed by up to
175 ps (seed 10: 2.006 and 2.181 ns), and one bias code cannot trim both.

We now turn either trig edge into one high start pulse (XOR of trig and a six-inverter delay of it).
The pulse sets a latch, the latch drives the starved line, and the line's output resets the latch.
Every window is therefore timed by the rising edge of the line, on the same two starving devices.
Only that edge is starved: stage 1 discharges through its starving nfet and stage 2 charges through
its starving pfet, while the line resets through plain devices in about 200 ps.

Over 16 seeds at tt (tt_mm section, extracted PA core, trim in the same run, RF held still) the windows from a rising
and a falling trig edge of one die differ by less than 0.5 ps. In the release bench at the five
corners, with the drawn PA core, the four trimmed windows of a run lie within 11 ps of each other,
and that spread follows the RF phase, not the trig edge (see the note on pa_en below).

## Slow latch output in the window's latency
The window was first taken from the latch output run, which rises through three series pfets. It
took about 300 ps, and the start pulse could end before run held the latch. The window is now taken
from runb, which the start pulse pulls down through one nfet, and the series pfets are 3 um.

## Line bypass while en is low (R4)
While en is low the bias is off, so the starving devices carry no current. Bypass devices across
each starving device make the line a plain inverter chain, and en low holds the latch reset, so the
line rests in the state that its input (the latch) gives it. The wake bench starts the latch and both
line stages in the state of a half-finished window (.ic) and wakes, sleeps and wakes again with no
window at ss_cold and ff_hot.

## Windows from trig edges in sleep
The pwgen_check deck moves trig three times while en is low and then wakes. The first latch fired a
0.4 ns release (pc) and a pa_en glitch on each edge, because the window was taken from runb and the
start pulse pulled runb down whatever the reset did. en now gates the start pulse's pull-down of
runb and holds runb high through a parallel pfet, and the same deck fires no window at tt.

## A starved stage driving a starved stage
A starved stage flips when its slow input reaches about one threshold, so the delay spread by 2.5
times over the corners. Each ramp is read by its own inverter, and a finisher device takes the
ramp's node to its rail once it is read, so that every ramp starts alike.

## Reader threshold and the trim range
With readers near vdd/2 the ramp's swing grew with vdd while the reference current, vdd less one vgs
over a resistor, shrank at ss more than the swing did. The current needed for 2.00 ns varied by 2.1
times from ff_hot to ss_cold, wider than 8 to 55 codes allow. Each reader now switches near one vgs
from the rail that its ramp leaves (a strong lvt nfet on the falling ramp, a strong lvt pfet on the
rising one), so the swing is vdd less about one vgs, as in the reference. The spread fell to 1.77
times. See the bias notes for the code range that results.

## Leakage at ff_hot
Standard-Vt read inverters doubled the read delay against tt at ss_cold, and lvt at L 0.35 leaked
400 nA/um at ff_hot. The readers are lvt with the weak device long. The pfets of the edge detector
and the latch are hvt, and those of the delay chains and output tapers are standard-Vt at L 0.18.
The pwgen idled at about 60 nA at ff_hot with hvt output stages, and at 103 nA with the present ones
(the pwgen alone with en low, a scratch transient of 20 ns).

## t_off shorter than the PA core's turn-off
With three delay stages the restore began 31 ps after pa_en fell, while the PA core's enable gates
keep its units driving na and nb for about 150 ps after pa_en's fall at tt. The pre-charge devices
then fought the units. Seven stages held the restore for 175 ps at tt and 254 ps at ss_cold, which
cost about 0.2 ns of the pulse period. Once the PA units stop at pa_en's fall, t_off only has to cover
that stop, so the off chain is back to three inverters with the middle one twice the minimum (see the
table below). Widening the last inverter as well shortened t_off at ff to 43 ps, because it then drove
the restore gate faster than it lost in its own load.

## pa_en too slow for the drawn core
The extracted PA core carries 90 fF of wiring on each of pa_en and pa_enb, beside 67 and 76 fF of
gates. With the first drivers (3.5/12.5 um) pa_en fell over about 250 ps at ff_cold, pc and pd
restored before pa_en was down (t_off 67 ps), and the windows of one run moved by 12 ps with the
trigger phase. The drivers were then doubled (7/25 um, hvt pfets).

## Output stages slow when cold
The hvt pfets of the output stages roughly doubled their rising delay at ss_cold, and a fan-out of
about 3.5 on pa_en left edges near 100 ps there. Every output taper is now four stages of fan-out
about 3 at ss_cold, with standard-Vt pfets at L 0.18 three times the nfets, sized for 250 fF on pa_en
and pa_enb and 150 fF on pc and pd. At L 0.18 a standard pfet leaks about 0.13 nA/um at ff_hot (36
nA/um at L 0.15), so the off pfets of the output stages add a few nA of idle current. At the extracted
core's pins (about 165 fF on pa_en) the 10-90 % edges are 38 to 56 ps at ss and 21 to 44 ps at ff and
tt (release bench, fixed bias code, one run a corner). In a scratch deck with lumped 250 and 150 fF
loads they are 44 to 66 ps at ss.

## Complement split by a pass gate against an inverter
A pass gate against an inverter left 25 to 30 ps between the true and complement outputs at ss_cold,
and weak cross-coupling of each output pair brought it to 13 to 24 ps. In a scratch deck of the output
tapers the pass gate was found to carry pa_en's restore, a rising edge, through its pfet. That pfet
is weak when cold, so the pair's skew at the restore moved from +12 ps at ss_cold to -3 ps at ff_hot
whatever the sizes. Each pair is now split at a node whose restore edge falls (an inverter after the
pa_en gate, and the restore gate's own output for pc and pd), so the pass gate's nfet carries the
restore at every corner. The pass gate's pfet is wide (20 um against a 3.2 um nfet) so that pa_en's
rise at the window's start keeps up with pa_enb's fall. Cross-coupling inverters between the third
stages hold each pair together.

## Time step too small at the stop time
ngspice stopped with "timestep too small" when the stop time was a whole number of steps. The trim
decks keep their stop times off the step grid.

## t_on shorter than the splitter's delay
With six delay inverters at L 0.18, t_on was 104 ps at ff_cold, 153 ps at tt and 167 ps at ss_cold
in the release bench, while the splitter needed 0.5 to 1.3 ns from pc to a PA input at full swing (see
the note on the splitter's gate latency). The PA units were enabled on a PA input at rest, and the
pulse bench at tt showed a step of about 0.25 V at the antenna for the first 0.4 ns of every window,
with the worst window at 10.7 to 11.1 dB of band rejection.

The turn-on chain then became eight inverters at L 0.4, which gave a t_on of 950 to 960 ps at tt and
1254 to 1285 ps at ss_cold (release bench, eight mismatch samples). Starting the starved line from
the end of that chain moved the trimmed codes to 19 at ff_cold and 62 to 63 at ss_hot, and starting it
from the fourth stage moved them to 8 and 24, because the part of t_on after the line's start adds to
the window that the line must time. Starting from the sixth stage gave codes of 12 to 15 at ff_cold,
23 to 26 at tt, 39 to 44 at ss_cold and 37 to 41 at ss_hot (release bench, two samples a corner).
At tt pa_en then fell about 3.6 ns after the trig edge, and the window and restore took about 3.1 ns
against the 2.3 ns of the architecture's timing budget.

## Turn-on chain of equal stages
With the splitter reworked for a gate-to-output delay of about 400 ps or less, the turn-on chain is
now five equal non-inverting stages, each two minimum inverters with standard-Vt pfets at L 0.18, so
that t_on can move by one stage without a change of polarity. The delay of one stage in the table is
the change of t_on between chains of four and five stages. The starved line starts after the first
stage, four stages ahead of pa_en, which keeps the offset that centred the trimmed codes with the old
chain (about 300 ps at ss_cold). The release bench at a fixed
bias code of 32 gave these figures, one run a corner.

| corner | one stage (ps) | t_on (ps) | t_off (ps) | window at code 32 (ns) |
|---|---|---|---|---|
| ss_cold | 98 | 506 | 122 | 2.286 |
| ss_hot | 103 | 503 | 112 | 2.236 |
| tt | 76 | 373 | 86 | 1.816 |
| ff_cold | 57 | 274 | 68 | 1.480 |
| ff_hot | 60 | 286 | 62 | 1.619 |

The pa_en gate and the split inverter about cancel the restore gate and wb of the release path, so
t_on is close to five stage delays.

