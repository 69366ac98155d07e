# A port label half off its metal reached no net

## What we saw
The first layout that was clean in DRC failed LVS on one net: port pa_enb lacked the gates of 30
pfets and 8 nfets. In Magic's flat extraction the port pa_enb connected to nothing, while all 60
gates that it drives were on one unnamed net, joined across both rows by the pa_enb trunk.

## Cause
The label was a 1 um tall rectangle that started 0.5 um below the end of the pa_enb trunk. Magic
ties a label to the material under it, and here it found none. The pa_en label beside it started
on its trunk and was fine, so the slip showed on one port only.

## Fix
Every port and probe label sits wholly on its metal. The probe labels na and nb, which are not
ports, follow the same rule so that benches can reach them as xpa.na and xpa.nb.
