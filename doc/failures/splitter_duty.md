# Splitter duty cycle pulled the PA nodes off VDD/2

## What we saw
In the first cut of the splitter every stage had its pfet twice its nfet. The PA input came out
36% high instead of 50% (tt, splitter and PA core alone, a 3494.4 MHz square wave in). Because
the PA nodes are AC coupled, their mean settles where the charge of a period balances, so na and
nb both drifted up to about 1.3 V. The restore then moved them by unequal amounts and the band
rejection fell to 13.4 dB.

## Cause
The kit's pfet at L 0.15 needs about three times the nfet's width for equal edges. Every stage
of the chain (inverter, mux, gate, three driver stages) added 8 to 20 ps of rise and fall
imbalance, all in the same direction.

## Fix
All splitter stages and the PA units use pfets three times their nfets, and the gating NAND's
pfets are 2.7 um against 1.5 um series nfets. The PA input is then within 1 ps of 50% at tt and
the mean of na and nb stays near VDD/2. The balance over skewed process corners (sf, fs) is
still to be run, see the design review.
