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
400 nA/um at ff_hot. The readers are lvt with the weak device long, and plain pfets are hvt. The
pwgen idles at about 60 nA at ff_hot with trig low or high.

## t_off shorter than the PA core's turn-off
With three delay stages the restore began 31 ps after pa_en fell, while the PA core's enable gates
keep its units driving na and nb for about 150 ps after pa_en's fall at tt. The pre-charge devices
then fought the units. Seven stages now hold the restore for 175 ps at tt, 254 ps at ss_cold and
about 100 ps at ff. See the note on the release skew for what this leaves.

## pa_en too slow for the drawn core
The extracted PA core carries 90 fF of wiring on each of pa_en and pa_enb, beside 67 and 76 fF of
gates. With the first drivers (3.5/12.5 um) pa_en fell over about 250 ps at ff_cold, pc and pd
restored before pa_en was down (t_off 67 ps), and the windows of one run moved by 12 ps with the
trigger phase. The pa_en and pa_enb drivers are now twice as strong (7/25 um, taper 2/6 and
0.84/2.1) and so is the NAND that feeds them. The windows of one run still move by 3 to 10 ps with
the RF phase, because the start and the end of pa_en each shift by a few ps at the drawn core's pins.

## Complement split by a pass gate against an inverter
This left 25 to 30 ps between the true and complement outputs at ss_cold. Weak cross-coupling of each
output pair brought it to 13 to 24 ps.

## Time step too small at the stop time
ngspice stopped with "timestep too small" when the stop time was a whole number of steps. The trim
decks keep their stop times off the step grid.

## t_on shorter than the splitter's delay
With six delay inverters at L 0.18, t_on was 104 ps at ff_cold, 153 ps at tt and 167 ps at ss_cold
in the release bench, while the splitter needs 0.5 to 1.3 ns from pc to a PA input at full swing (see
the note on the splitter's gate latency). The PA units were enabled on a PA input at rest, and the
pulse bench at tt showed a step of about 0.25 V at the antenna for the first 0.4 ns of every window,
with the worst window at 10.7 to 11.1 dB of band rejection.

The turn-on chain is now eight inverters at L 0.4, which gave a t_on of 950 to 960 ps at tt (release
bench, two mismatch samples). Starting the starved line from the end of that chain moved the
trimmed codes to 19 at ff_cold and 62 to 63 at ss_hot, and starting it from the chain's fourth
stage moved them to 8 and 24, because the part of t_on ahead of the line's start adds to the window
that the line must time. The line now starts from the sixth stage, which gave codes of 12 to 15 at
ff_cold, 23 to 26 at tt, 39 to 44 at ss_cold and 37 to 41 at ss_hot (release bench, two samples a
corner).

The longer t_on costs time in the pulse period. At tt pa_en now falls about 3.6 ns after the trig
edge, against the 4 ns at which the sequencer changes bpsk, and the window and restore take about
3.1 ns, against the 2.3 ns of the architecture's timing budget. At ss_hot the margin to the bpsk
change is gone. A splitter whose gate-to-output delay is shorter would give the time back.
