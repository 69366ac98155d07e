# DCO: failures met in the first cut

Each entry was seen on the DCO alone, loaded by the splitter, in the dco bench or its scratch runs.

## The lvt pfet was too slow for the pull-ups
pfet_01v8_lvt has no bin under L 0.35 um. A bare three-stage ring with it ran at 4.98 GHz at tt
against 7.66 GHz with pfet_01v8 at L 0.15, and a full ring reached only 2.84 GHz at its top code
at ss_hot against 4.03 GHz. The ring's pull-ups are pfet_01v8 at L 0.15, its pull-downs lvt.

## Series-switched MOS capacitors barely tuned
A capacitor switched by a series device changed only about 0.12 fF a unit, because its floating
plate limited the on state and kept the off-state capacitance, so one drive level covered only 7%.
The bank now uses nfet capacitors whose source and drain sit on a plate line driven by an
inverter: the line at vss adds the gate capacitance, at vdd only the overlap is left.

## Capacitor devices at L 0.15 loaded the ring
Their off-state overlap (0.48 fF/um against 1.15 fF/um on) cost top speed. L 0.24 for unit
devices and 0.41 for four-unit devices give an on/off ratio of about 4 to 6.

## Top frequency short at ss
The top code reached 3.56 GHz at ss. Unit enable devices four times the input devices and the
longer capacitors took it past 3.9 GHz at ss_cold and ss_hot.

## Bit 5 too heavy
With minimum plate-line inverters bit 5 weighed 2% more than bits 2 to 4 together, a 21 MHz
step at mid code. Plate-line nfets four times the minimum and a tuned four-unit L brought the
step to about one LSB.

## Power
The first ring drew 1.79 mW at 3.5 GHz at tt. Scaling the ring and the bank to 0.8 brought it to
1.52 mW.

## Capacitor bits spread over the three nodes gave negative steps
With bits 3 to 5 on n1 and n3, whose devices weighed about 12% less than those on n2, the steps
at codes 7, 15, 23 and 55 fell to zero or below. The whole bank now sits on n2.

## Output duty cycle
The first output buffer (lvt nfet against a pfet twice its width) gave the splitter a 35% duty
cycle at tt, which the splitter chain turned into a PA input that never toggled. The two buffer
inverters are now sized against each other for a 50% duty into the splitter's input taper.

## Leakage in sleep
Larger cap-line inverters took the idle current at ff_hot to 0.7 to 2.3 uA, depending on the
code. The static enable and cap-line pfets are hvt.

## Code search in the deck lost its state
The first in-deck search stopped with "vector fast is not available". Every tran makes a new plot
the current one, and a vector made with let goes into the current plot, so the search state vanished
with the next run. The search keeps its vectors in the const plot, switches back to it after each
run (setplot const), copies the frequency from the run's plot and destroys that plot.
