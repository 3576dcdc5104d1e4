mostly-null noise: input-referred noise of the follower

* ==============================================================================
* noise.sp   .noise referred to vin, 100 kHz
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    dc 0.8 ac 1

* KLU gives wrong .noise results, so the Sparse solver is named here
.options sparse

.control
set filetype = binary
noise v(out) vvin dec 20 1k 10meg 1
setplot noise1
write noise_spectrum.raw inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_totals.txt

* ---- narrow bands for the chopped estimate ------------------------------------
* Each device's total over 2 kHz about 100 kHz and about fchop (1 MHz) gives its
* density at both, because ngspice keeps per-device figures as band totals only.
noise v(out) vvin lin 3 99k 101k 1
setplot noise4
print all > noise_band_100k.txt
noise v(out) vvin lin 3 0.999meg 1.001meg 1
setplot noise6
print all > noise_band_1meg.txt
.endc

.end
