# Tail mirror ratio off by a third

A 24u/1u tail mirrored from a 1u/1u reference gave 16.7 times the reference current instead of
24, because the narrow reference device has a different threshold from the wide one. The same
ratio built as 12 fingers of 2u gave 27.

Fix: every ratioed pair in the stage is built from equal fingers. The tails are 30 and 35
fingers of their 2u reference devices, the reference mirrors MP3 and MN3 are four fingers of
MP4 and MN4, and the output devices MPO and MNO are three fingers of their diodes.
