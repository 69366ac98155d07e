# Model sweeps

`make model-sweeps` on the tree committed as 4279d4c ran the model bench at each corner, fitting the Verilog-A model to that
corner's block runs, and then ran the model alone at capacitor mismatches of 0 to 10 % and over a burst
of 1016 windows whose bpsk follows the sequencer's PRBS7. Every figure here comes from the model, except
the transistor pulse's rejection, which comes from the schematic blocks with the PA core extracted.

| corner | transistor pulse (dB) | model pulse (dB) | error (dB) | 0 % | 1 % | 2 % | 3 % | 4 % | 5 % | 6 % | 8 % | 10 % | long burst (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.5 | 17.6 | 1.1 | 17.6 | 17.6 | 17.7 | 17.7 | 17.7 | 17.8 | 17.8 | 17.9 | 17.9 | 11.6 |
| ss_cold | - | - | - | - | - | - | - | - | - | - | - | - | 5.7 |
| ss_hot | - | 15.7 | - | 15.7 | 15.7 | 15.7 | 15.6 | 15.6 | 15.6 | 15.6 | 15.5 | 15.5 | 16.5 |
| ff_cold | 15.7 | 15.9 | 0.2 | 15.9 | 15.9 | 15.9 | 15.8 | 15.8 | 15.8 | 15.7 | 15.7 | 15.6 | 10.0 |
| ff_hot | 17.8 | 17.9 | 0.1 | 17.9 | 17.9 | 17.8 | 17.8 | 17.7 | 17.7 | 17.6 | 17.5 | 17.5 | 16.0 |

The sweeps' rejection is the worst of the pulse bench's eight windows. A dash is a figure that the run
did not give, because a record did not come to rest or the run failed. The mismatch is swept with CA
larger than CB only. The long burst's rejection compares the peak lines of its spectrum in 0.1 MHz
bins, where the common-mode steps, which bpsk does not turn, add up at multiples of 124.8 MHz. A line
grows against the spread RF with the record's length, so this figure depends on the bin width.
