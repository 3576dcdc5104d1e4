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
.endc

.end
