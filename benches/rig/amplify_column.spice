* REFERENCES
.param vref=0.66 vrefout_drop=0.33 iref=2u edge=2n
* VREFOUT is referred to VDD, so OUT's dark level keeps M4's source-drain voltage, and the pair's drain
* voltages keep their balance, over the supply range.
.param vrefout={vdd - vrefout_drop}
vss vss 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 100
vrefout vrefout_source 0 {vrefout}
rrefout vrefout_source vrefout 100

* NEXT STAGE
cnext out vss 0.5p

* COLUMN BY BLOCKS
* The bench places the core itself, so that the loop bench can break OUT between the core and scnet.
xpixel col rst sel pd vdd vss pixel
xload col vbn vss colload
xbias iref vbn vss bias
xnet col x out vref vrefout phi1x phi1o test vdd vss scnet
.include ../../cells/scamp.spice

* OPERATING POINT TIES
* In the amplify phase X and PD hold their levels as charge, which .op cannot see. Two noiseless 1 Gohm ties
* stand in for it: one across Cf with a source that sets OUT - X, one from PD to its level in the readout.
* The deck opens both for its transient and sets the sources from it.
rtie_cf x tie_cf 1g noisy=0
vtie_cf tie_cf out {vref - vrefout}
rtie_pd pd tie_pd 1g noisy=0
vtie_pd tie_pd vss 1.2
