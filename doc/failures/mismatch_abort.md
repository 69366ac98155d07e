# A mismatch sample aborted at the bpsk edge

## What we saw
Sample 5 of the 16 at tt stopped in its windows transient with "Timestep too small; time =
3.90538e-08, timestep = 5e-24: trouble with node xtx.xsplitter.drv2", so the mismatch rows had no
value there (`signoff sim signoff/frotx.toml mismatch --corner tt --samples 16` on commit f7c2ff7).
The splitter was at rest at that instant, with pc low and drv2 at ground.

## Cause
The abort fell exactly on the breakpoint of the bpsk source. Once the RF runs, ngspice steps at the
4 ps limit, and the steps after each source edge add up to a grid that lies 2 ps off that edge. The
bpsk edge sat 6.3 ns after the fourth toggle, that is 6.25 ns after its edge's breakpoint, which is
on that grid. After about 1,560 steps the accepted time came to 6.9e-18 s short of the breakpoint,
because the control section passes the edge time to the source as ten-digit text. ngspice then took
a step of that size, failed to converge in it and cut the step below its minimum. The same deck ran
through with the edge moved by 1 or 2 ps. With `option minbreak=1e-13`, `option delmin=1e-16`,
`method=gear` or the sparse solver in place of KLU it still aborted.

## Fix
The bpsk edge now comes 6.302 ns after the fourth toggle, 2 ps off both the 4 ps and the 2 ps grid,
which is still halfway between the restore and the next release. Sample 5 then ran to the end.
