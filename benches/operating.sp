prasettle operating: operating point of the integrate loop at 0.3, 0.6 and 0.9 V
.param level=0.3 closed=0 vinj_ac=1 iinj_ac=0
.include loop.inc

.save v(out) i(vvdda)

.control
foreach mode 0.3 0.6 0.9
  alterparam level=$mode
  if $mode = 0.3
    set tag = v03
  end
  if $mode = 0.6
    set tag = v06
  end
  if $mode = 0.9
    set tag = v09
  end
  reset
  op

  * NULLING RESISTOR AGAINST M7
  * The zero and p2 are first-order estimates from the device capacitances, printed beside RC*gm7 only.
  let supply_ua = -i(vvdda) * 1e6
  let out_v = v(out)
  let gm7 = @n.xota.xm7.nsg13_hv_nmos[gm]
  let rc = 1 / @n.xnuller.xm16.nsg13_hv_nmos[gds]
  let rcgm7 = rc * gm7
  let m1_margin = @n.xota.xm1.nsg13_hv_pmos[vsat]
  let cc = @c.xota.xcc.c1[capacitance] + @n.xota.xm7.nsg13_hv_nmos[cgdol] - @n.xota.xm7.nsg13_hv_nmos[cgd]
  let cx = @n.xota.xm7.nsg13_hv_nmos[cgg] + @n.xota.xm7.nsg13_hv_nmos[cgd] + @n.xota.xm7.nsg13_hv_nmos[cgsol]
  let cx = cx + @n.xota.xm2.nsg13_hv_pmos[cjd] + @n.xota.xm2.nsg13_hv_pmos[cgdol]
  let cx = cx + @n.xota.xm4c.nsg13_hv_nmos[cjd] + @n.xota.xm4c.nsg13_hv_nmos[cgdol]
  let cx = cx + @n.xnuller.xm16.nsg13_hv_nmos[cjs] + @n.xnuller.xm16.nsg13_hv_nmos[cgsol] - @n.xnuller.xm16.nsg13_hv_nmos[cgs] + 25f
  * ADC 1 pF, out wire, Cf in series with the bitline and sum side, then the output drains
  let cl = 1p + 15f + 100f * 120f / 220f
  let cl = cl + @n.xota.xm6c.nsg13_hv_pmos[cjd] + @n.xota.xm6c.nsg13_hv_pmos[cgdol] + @n.xota.xm7.nsg13_hv_nmos[cjd]
  let zero_mhz = 1 / (2 * pi * cc * (rc - 1 / gm7)) / 1e6
  let p2_mhz = gm7 * cc / (cx * cc + cx * cl + cc * cl) / (2 * pi) / 1e6
  let zero_over_p2 = zero_mhz / p2_mhz
  print out_v zero_mhz p2_mhz zero_over_p2 supply_ua
  echo rc_gm7_$tag = $&rcgm7
  echo m1_margin_$tag = $&m1_margin
end
quit
.endc

.end
