mostly-null loopgain: follower phase margin by Tian's method

* ==============================================================================
* loopgain.sp   Tian probe between out and sense, 2 pF load
* ==============================================================================

.include benches/follower.spice
vvin      vin_src  0  0.8

* ---- probe: voltage source in the loop, current injected on the driving side ----
vprobe    sense  out  dc 0 ac 1
iprobe    0      out  dc 0 ac 0

.control
set filetype = binary
foreach level 0.7 0.8 0.9
  alter vvin dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 10g
  write loop_v_$level v(out) v(sense)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 10g
  write loop_i_$level i(vprobe)
end
.endc

.end
