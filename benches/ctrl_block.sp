* ctrl_block: truth table of hp_ctrl over all 32 input combinations
* Each combination is held for 20 ns and every output is read 1 ns before
* the next one. EN is bit 0 of the combination's index, RANGE bit 1 and
* CODE2, CODE1, CODE0 bits 2 to 4, so EN toggles at every step.

vsupply VDD 0 {vdd}
vground VSS 0 0

* inputs, 1 ns edges through 1 kOhm
ven en_drive 0 pwl(
+ 0n 0 20n 0 21n {vdd} 40n {vdd} 41n 0 60n 0
+ 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd}
+ 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0 180n 0
+ 181n {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd} 240n {vdd}
+ 241n 0 260n 0 261n {vdd} 280n {vdd} 281n 0 300n 0
+ 301n {vdd} 320n {vdd} 321n 0 340n 0 341n {vdd} 360n {vdd}
+ 361n 0 380n 0 381n {vdd} 400n {vdd} 401n 0 420n 0
+ 421n {vdd} 440n {vdd} 441n 0 460n 0 461n {vdd} 480n {vdd}
+ 481n 0 500n 0 501n {vdd} 520n {vdd} 521n 0 540n 0
+ 541n {vdd} 560n {vdd} 561n 0 580n 0 581n {vdd} 600n {vdd}
+ 601n 0 620n 0 621n {vdd})
ren en_drive EN 1k

vrange range_drive 0 pwl(
+ 0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0
+ 121n {vdd} 160n {vdd} 161n 0 200n 0 201n {vdd} 240n {vdd}
+ 241n 0 280n 0 281n {vdd} 320n {vdd} 321n 0 360n 0
+ 361n {vdd} 400n {vdd} 401n 0 440n 0 441n {vdd} 480n {vdd}
+ 481n 0 520n 0 521n {vdd} 560n {vdd} 561n 0 600n 0
+ 601n {vdd})
rrange range_drive RANGE 1k

vcode2 code2_drive 0 pwl(
+ 0n 0 80n 0 81n {vdd} 160n {vdd} 161n 0 240n 0
+ 241n {vdd} 320n {vdd} 321n 0 400n 0 401n {vdd} 480n {vdd}
+ 481n 0 560n 0 561n {vdd})
rcode2 code2_drive CODE2 1k

vcode1 code1_drive 0 pwl(
+ 0n 0 160n 0 161n {vdd} 320n {vdd} 321n 0 480n 0
+ 481n {vdd})
rcode1 code1_drive CODE1 1k

vcode0 code0_drive 0 pwl(
+ 0n 0 320n 0 321n {vdd})
rcode0 code0_drive CODE0 1k

* device under test
xctrl EN RANGE CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl

* loads
* Gate charge from 0 to 1.8 V at tt with the switch's drain and source at
* GOUT's 0.4 V gives 34.7 fF for the W = 32 um switch, 4.3 fF for W = 4 um
* and 1.1 fF for each minimum inverter in hp_bank (SEL2 and SEL1 scale
* with W). Each SEL line also gets 20 fF for about 120 um of wire along the
* bank's switch edge. EN_B's gates in the TIA, bias, gain stage and buffer
* and its wire are taken as 30 fF.
csel3 SEL3 VSS 56f
csel2 SEL2 VSS 39f
csel1 SEL1 VSS 30f
csel0 SEL0 VSS 26f
cen_b EN_B VSS 30f

.control
set num_threads=1
save sel3 sel2 sel1 sel0 en_b vdd
tran 0.1n 640n
linearize sel3 sel2 sel1 sel0 en_b vdd

let period = 20n
let settle = 19n
let step = time[1] - time[0]
let failures = 0
let checks = 0
let k = 0
while k < 32
  let index = floor((k * period + settle - time[0]) / step + 0.5)
  let supply = v(vdd)[index]
  let high = 0.9 * supply
  let low = 0.1 * supply
  let en_bit = k - 2 * floor(k / 2)
  let range_bit = floor(k / 2) - 2 * floor(k / 4)
  let code2_bit = floor(k / 4) - 2 * floor(k / 8)
  let code1_bit = floor(k / 8) - 2 * floor(k / 16)
  let code0_bit = floor(k / 16) - 2 * floor(k / 32)

  * A NaN or a level between the thresholds fails both tests.
  let want = en_bit * range_bit
  let level = v(sel3)[index]
  let ok = want * (level gt high) + (1 - want) * (level lt low)
  if ok = 0
    echo "wrong: combination $&k SEL3 = $&level"
  end
  let failures = failures + 1 - ok

  let want = en_bit * range_bit * code2_bit
  let level = v(sel2)[index]
  let ok = want * (level gt high) + (1 - want) * (level lt low)
  if ok = 0
    echo "wrong: combination $&k SEL2 = $&level"
  end
  let failures = failures + 1 - ok

  let want = en_bit * range_bit * code1_bit
  let level = v(sel1)[index]
  let ok = want * (level gt high) + (1 - want) * (level lt low)
  if ok = 0
    echo "wrong: combination $&k SEL1 = $&level"
  end
  let failures = failures + 1 - ok

  let want = en_bit * range_bit * code0_bit
  let level = v(sel0)[index]
  let ok = want * (level gt high) + (1 - want) * (level lt low)
  if ok = 0
    echo "wrong: combination $&k SEL0 = $&level"
  end
  let failures = failures + 1 - ok

  let want = 1 - en_bit
  let level = v(en_b)[index]
  let ok = want * (level gt high) + (1 - want) * (level lt low)
  if ok = 0
    echo "wrong: combination $&k EN_B = $&level"
  end
  let failures = failures + 1 - ok

  let checks = checks + 5
  let k = k + 1
end
print failures checks
.endc
.end
