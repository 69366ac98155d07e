# At ss the splitter chain loses the duty cycle (open)

## What we see
At ss_cold and ss_hot the burst bench counts 1 pulse of 4: the other windows carry common-mode
steps whose main frequency is near 230 MHz, and the antenna does not come to rest within 1.7 ns
of 5 or 6 of the 8 pulse-bench windows. tt, ff_cold and ff_hot give 4 pulses and 18.7 to 21.7 dB.

## Cause, as far as it was run
The splitter and PA core alone, driven by an ideal 50% square wave, show the mechanism at
ss_cold: every stage of the chain loses high time, because the pfet to nfet ratio that balances
the edges at tt (about 3) is too small at ss and -40 C. The PA input came out at 88 ps high in a
286 ps period, the PA nodes' mean left VDD/2, and the restore no longer cancels. The two mux
paths distort differently, which is why windows of one polarity fail first.

## Next
A chain whose duty cycle does not depend on the n/p ratio: fewer stages of equal fan-out whose
errors cancel in pairs, or a self-biased duty-cycle restorer ahead of the PA input. This is the
first attempt recorded against band_rejection and burst_job.
