dac10 full-scale bench
* Every d high steers the whole array to outp, every d low to outn. Both outputs are held at vdd - 0.125 V.
* The idle output must carry under a fortieth of an LSB, a sixth of one unit, so that a switch pair drawn the
* wrong way round fails the run, and so does one whose two switches both follow d.

.param supply={vdd} level={vdd}
Vdd vdd 0 {supply}
Vss vss 0 0
Iref vdd iref dc 10u
Voutp outp 0 {supply - 0.125}
Voutn outn 0 {supply - 0.125}
Vd0 d[0] 0 {level}
Vd1 d[1] 0 {level}
Vd2 d[2] 0 {level}
Vd3 d[3] 0 {level}
Vd4 d[4] 0 {level}
Vd5 d[5] 0 {level}
Vd6 d[6] 0 {level}
Vd7 d[7] 0 {level}
Vd8 d[8] 0 {level}
Vd9 d[9] 0 {level}
Vd10 d[10] 0 {level}
Vd11 d[11] 0 {level}
Vd12 d[12] 0 {level}
Xdut vdd vss iref outp outn d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] dac10

.control
* EVERY D HIGH
op
let high_p = -i(voutp)
let high_n = -i(voutn)

* EVERY D LOW
alterparam level = 0
reset
op
let low_p = -i(voutp)
let low_n = -i(voutn)

let ma_p = op1.high_p * 1e3
let ma_n = low_n * 1e3
let idle_n_ua = op1.high_n * 1e6
let idle_p_ua = low_p * 1e6
echo "full_scale_ma = $&ma_p"
echo "full_scale_ma = $&ma_n"
echo "idle_outn_ua = $&idle_n_ua"
echo "idle_outp_ua = $&idle_p_ua"
echo "points = 2"

let bound_n = op1.high_p / 1023 / 40
let bound_p = low_n / 1023 / 40
if abs(op1.high_n) >= bound_n
  echo "fullscale: outn carries $&idle_n_ua uA with every d high, over a fortieth of an LSB"
  quit 1
end
if abs(low_p) >= bound_p
  echo "fullscale: outp carries $&idle_p_ua uA with every d low, over a fortieth of an LSB"
  quit 1
end
.endc
.end
