prasettle noise: held output noise from the reset switch's sample and from the integrate loop
.param level=0.3 closed=0 vinj_ac=0 iinj_ac=0 inverse_beta=1
.include loop.inc

* KLU breaks .noise in this ngspice.
.options sparse

* RESET SAMPLE
* When the reset switch opens, the island of sum and bl keeps the charge (C_S + Cf) v(sum) - Cf v(out).
* Integrate then holds sum at vref, so that charge ends on Cf and the held output moves by
* v(sum)/beta - v(out), that is (1 - beta)/beta v(sum) plus the voltage across the reset switch, with
* 1/beta = (C_S + Cf)/Cf taken from the circuit as the gain from vref to out in integrate.
eisland island 0 sum 0 {inverse_beta}

.control
* ngspice has no periodic noise analysis, so the figure is an estimate: each phase is a stationary .noise
* run of its own loop, and the two parts are added in power as uncorrelated. Both are integrated from 1 kHz
* to 10 GHz, ten times the pole of the reset switch with the island. Above that, the probe mostly reads
* noise that device capacitances couple onto sum from noisy nodes, which moves no charge through the switch
* and is not kept.

* FEEDBACK FACTOR
alter vvref acmag = 1
ac lin 1 10k 10k
let inverse_beta = mag(v(out))
print inverse_beta
set inverse_beta = "$&inverse_beta"

* INTEGRATE
* The ADC samples its own capacitor, so the output is v(adc). The worst level is the figure.
foreach mode 0.3 0.6 0.9
  alterparam closed=0
  alterparam level=$mode
  reset
  alter vvref acmag = 1
  op
  let out_v = v(out)
  let supply_ua = -i(vvdda) * 1e6
  print out_v supply_ua
  noise v(adc) vvref dec 40 1k 10g
  let level_uv = onoise_total * 1e6
  if $mode = 0.3
    let integrate_noise_v03_uv = level_uv
    print integrate_noise_v03_uv
    set level03 = "$&level_uv"
  end
  if $mode = 0.6
    let integrate_noise_v06_uv = level_uv
    print integrate_noise_v06_uv
    set level06 = "$&level_uv"
  end
  if $mode = 0.9
    let integrate_noise_v09_uv = level_uv
    print integrate_noise_v09_uv
    set level09 = "$&level_uv"
  end
end

* RESET
alterparam closed=1
alterparam level=0.3
alterparam inverse_beta=$inverse_beta
reset
alter vvref acmag = 1
op
let out_v = v(out)
let supply_reset_ua = -i(vvdda) * 1e6
print out_v supply_reset_ua
noise v(sum) vvref dec 40 1k 10g
let reset_sum_uv = onoise_total * 1e6
print reset_sum_uv
noise v(island, out) vvref dec 40 1k 10g
let reset_noise_uv = onoise_total * 1e6
print reset_noise_uv

* HELD OUTPUT
compose integrate_levels values $level03 $level06 $level09
let integrate_noise_uv = vecmax(integrate_levels)
let noise_uv = sqrt(reset_noise_uv^2 + integrate_noise_uv^2)
print integrate_noise_uv noise_uv
quit
.endc

.end
