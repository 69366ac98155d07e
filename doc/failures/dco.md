# DCO: failures met in the first cut

Each entry was seen on the DCO alone, loaded by the splitter, in the dco bench or its scratch runs.

## The lvt pfet was too slow for the pull-ups
pfet_01v8_lvt has no bin under L 0.35 um. A bare three-stage ring with it ran at 4.98 GHz at tt
against 7.66 GHz with pfet_01v8 at L 0.15, and a full ring reached only 2.84 GHz at its top code
at ss_hot against 4.03 GHz. The ring's pull-ups are pfet_01v8 at L 0.15, its pull-downs lvt.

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
