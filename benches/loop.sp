prasettle loop: loop gain in integrate at 0.3, 0.6 and 0.9 V and in reset
.param level=0.3 closed=0 vinj_ac=1 iinj_ac=0
.include loop.inc

.save v(out) v(out_ota) i(vinj) i(vvdda)

.control
foreach mode 0 0.3 0.6 0.9
  if $mode = 0
    alterparam closed=1
    alterparam level=0.3
  else
    alterparam closed=0
    alterparam level=$mode
  end
  alterparam vinj_ac=1
  alterparam iinj_ac=0
  reset

  * OPERATING POINT
  op
  let supply_ua = -i(vvdda) * 1e6
  let out_v = v(out)
  set operating = $curplot

  * VOLTAGE INJECTION
  ac dec 40 1k 10g
  let tv = -v(out_ota) / v(out)
  set injected = $curplot

  * CURRENT INJECTION
  alterparam vinj_ac=0
  alterparam iinj_ac=1
  reset
  ac dec 40 1k 10g
  let into_load = -i(vinj)
  let ti = (1 - into_load) / into_load
  let tv = {$injected}.tv
  wrdata loop_$mode tv ti

  if $mode = 0
    let supply_reset_ua = {$operating}.supply_ua
    print supply_reset_ua
  else
    let out_v = {$operating}.out_v
    let supply_ua = {$operating}.supply_ua
    print out_v supply_ua
  end
end
quit
.endc

.end
