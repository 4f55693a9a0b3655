Design failures
===============

Each entry is a failure met while building kimladder, with its cause and its fix.

ADC load read 2.8% high
-----------------------

The first bench read the output from an ADC capacitor that sampled through a transmission gate on its top plate. At typical, a 0.1 V differential DC input read 2.8% above the output of integrator 4, and four times wider gates read 7.4% high. The gate's channel charge depends on the signal level, so its share on the 1 pF capacitor scaled with the signal and looked like gain.

We changed the bench's ADC to sample on its bottom plates, as a SAR input does, and read the sample as the filter output at the instant the bottom plates open. A first version of that fix still read 0.9% high, because it took the sample from the plate voltages after the top plates had opened, when half of the top gate's charge had already moved across the capacitor.
