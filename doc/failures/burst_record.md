# Burst records cut inside the release step

## What we saw
Once the PA units stopped coupling the PA input onto na and nb, the burst bench at tt counted 0 of 4
pulses, although each window held 13 crossings and 658 to 725 mVpp (`signoff sim ... burst --corner
tt` on the integrated netlists of this change). Every window read "nan MHz".

## Cause
The pulse counter cuts each window's record from 0.5 ns before the first RF above 100 mV. With no RF
before pa_en, that point now fell on the release step (pc rising, pd falling), which leaves 7 to 12 mV
at the antenna t_on before pa_en. The band-PSD measure refused the record as not starting at rest, so
no main frequency was found and no window counted.

## Fix
The record opens 1 ns before the first RF, ahead of the release at every corner, so it holds the
release step as part of the pulse. The same run's data then gave 4 pulses at 3480 to 3485 MHz with
the right polarities.
