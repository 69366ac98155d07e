# The splitter's gate path lost its low level at 3.5 GHz

## What we saw
In the first whole-transmitter run at tt the antenna showed only common-mode steps, with no RF.
The DCO output reached only 1.44 V into the splitter, and the transmission-gate path, two gates
in series into the mux node, swung between 0.65 and 1.65 V, never low enough to toggle the
gating NAND.

## Cause
The splitter's input presented about 33 fF to the DCO (inverter, transmission gate, and through
it the mux node and the NAND), far more than the DCO's output stage was sized for. The pfet-heavy
gates (pfet three times the nfet) also passed high levels better than low ones.

## Fix
A two-stage input taper now presents about 6 fF to the DCO. The inverter and the transmission
gate each drive a single mux input, and the mux is two tri-state inverters, which restore full
levels. The transmission gate has its pfet only twice its nfet.
