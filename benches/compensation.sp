mostly-null compensation: Rz and Cc of the OTA at the corner

* ==============================================================================
* compensation.sp   Kit values of the nulling resistor and Miller capacitor
* ==============================================================================

* same sizes as xrz and xcc in ip/ota.spice
vrz       rz_top   0   dc 0.1
xrz       rz_top   0   0   rppd      w=1u  l=5u b=0
vcc       cc_top   0   dc 0.5 ac 1
xcc       cc_top   0       cap_cmim  w=31u l=31u

.control
op
let rz_ohm = -0.1 / i(vrz)
echo "rz_ohm = $&rz_ohm"
ac lin 1 1meg 1meg
let cc_pf = abs(imag(i(vcc))) / (2 * pi * 1e6) * 1e12
echo "cc_pf = $&cc_pf"
.endc

.end
