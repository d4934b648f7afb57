.include references.spice

* COLUMN BY BLOCKS
* The bench places the core itself, so that the loop bench can break OUT between the core and scnet.
xpixel col rst rstd sel pd vdd vss pixel
xload col vbns hold vhold vclamp vdd vss colload
xbias iref vbn vbns vss bias
xnet col x out diode vref vrefout phi1x phi1o vdd vss scnet
.include ../../cells/scamp.spice

* OPERATING POINT TIES
* In the amplify phase X and PD hold their levels as charge, which .op cannot see. Two noiseless 1 Gohm ties
* stand in for it: one across Cf with a source that sets OUT - X, one from PD to its level in the readout.
* The deck opens both for its transient and sets the sources from it.
rtie_cf x tie_cf 1g noisy=0
vtie_cf tie_cf out {vref - vrefout}
rtie_pd pd tie_pd 1g noisy=0
vtie_pd tie_pd vss 1.2
