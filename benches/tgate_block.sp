mostly-null tgate_block: on-resistance of one transmission gate

* ==============================================================================
* tgate_block.sp   Switch on-resistance over the signal range
* ==============================================================================

vsupply   vdd   0    {vdd}

* ---- enable held high through the SAR's output resistance ---------------------
ven       en_src  0    {vdd}
ren       en_src  en   1k

* ---- 1 mV across the closed gate ----------------------------------------------
va        a     0    0.8
vb        b     0    0.799
xdut      vdd 0 a b en  tgate

.control
let worst = 0
let level = 0.7
foreach tag 0p7 0p8 0p9
  alter va dc = $&level
  let below = level - 0.001
  alter vb dc = $&below
  op
  let ron = 0.001 / abs(i(vb)) / 1000
  echo "ron_kohm_$tag = $&ron"
  if ron > worst
    let worst = ron
  end
  let level = level + 0.1
end
echo "ron_max_kohm = $&worst"
.endc

.end
