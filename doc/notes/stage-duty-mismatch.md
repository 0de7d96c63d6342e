# Duty cycle under mismatch

The first whole `signoff run` (schematic, 30 samples at tt, cmpos 0, 0.5 and 1) gave a duty cycle from 46.47% to 55.98%, with 10 of the 90 samples outside 47 to 53%. The offset row passed in the same run, with a sigma of 4.6 mV at cmpos 1.

The plan's arithmetic turns an offset into 2·Vos/slope of split, about 44 ps for the 6.6 mV of sample 8 at cmpos 1. That sample measured 353 ps (46.47%), and sample 2 at cmpos 1, with -9.7 mV, measured 55.98%. The error is therefore about eight times the static figure, close to 0.6% of duty for each mV of offset. Most of it is already present at A and B: merge_split_ps is 60 to 280 ps in the failing samples.

The cause is the stage. With 100 mVppd at the pins each pair steers only part of its tail current, and OUT slews for most of its 1.2 to 1.7 ns. An offset makes the effective input larger on one half-cycle than on the other, so the slewing current, and with it the rise and fall delays, differ by roughly Vos over the 50 mV amplitude. Mismatch in the output and cross mirrors adds to that at the common-mode ends, where one edge passes through two mirrors.

No fix has been tried yet. The same cure serves the delay row: the stage must switch its full current with 50 mV of input, for example through a gain stage ahead of the summing node, so that its edges no longer depend on the input amplitude. The row stays on the pending list until then.
