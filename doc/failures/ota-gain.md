# OTA: open-loop gain too low for the gain row

The first core had its lvt pair at L = 2 um (4 x 18/2 a side) and its mirror at L = 2 um. The core bench (core_op at tt) gave 39.6 dB of open-loop gain, and with a feedback factor of 0.144 that is a gain error near 7%, against 3% for the row. The pair's gm/gds is only about 100 at L = 2 um in deep weak inversion, and it levels off near 200 beyond L = 4 um (a sweep of nfet_01v8_lvt at tt), so a 5T OTA on this device cannot reach the 51 dB that a 2% loop-gain error would need.

We moved the pair to L = 4 um (4 x 6/4 a side, gm/ID 17) and the mirror to L = 4 um (2 x 50/4 a side), which gives 40 to 43 dB over the swing at tt, and sized the extra MIM piece on Cs to hold the remaining 1/(A beta) as well as Cgd2 and the X to OUT wire. The step bench then gave a gain of 4.00 at tt, 4.03 at ss_cold, 4.02 at ss_hot and 3.95 at ff_hot (schematic).
