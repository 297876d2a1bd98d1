dac_block: threshold_dac alone, every code by operating point

vdd vdd 0 {vdd}
vddd vddd vdd 0

vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

iref 0 iref dc 1u

* r_b far ends at the comparator common mode
vcm rb 0 0.75

* post-amp outputs at rest, 1 kohm source resistance
vin in 0 0.85
rsp in inp 1k
rsn in inn 1k

xdac inp inn outp outn rb rb b5 b4 b3 b2 b1 b0 iref vddd 0 vddd 0 threshold_dac

* comparator input capacitance
cinp outp 0 90f
cinn outn 0 90f

.control
set num_threads=1

op
let vddv = v(vdd)
set high = $&vddv
let dac_idd_ua = -i(vddd)*1e6
let vth0 = (v(outn)-v(outp))*1e3
set first = $&vth0
print dac_idd_ua
destroy all

* full scale first, for the lsb
alter vb5 dc=$high
alter vb4 dc=$high
alter vb3 dc=$high
alter vb2 dc=$high
alter vb1 dc=$high
alter vb0 dc=$high
op
let vth63 = (v(outn)-v(outp))*1e3
let lsb = (vth63 - $first)/63
set lsbv = $&lsb
destroy all

* each code against the one below it; a failed op leaves no vectors, which stops the run
set previous = $first
set worst = 0
set ran = 0
set codev = 1
while $codev < 64
  let code = $codev
  let level5 = floor(code/32)
  let level4 = floor(code/16) - 2*floor(code/32)
  let level3 = floor(code/8) - 2*floor(code/16)
  let level2 = floor(code/4) - 2*floor(code/8)
  let level1 = floor(code/2) - 2*floor(code/4)
  let level0 = code - 2*floor(code/2)
  let drive5 = level5*$high
  let drive4 = level4*$high
  let drive3 = level3*$high
  let drive2 = level2*$high
  let drive1 = level1*$high
  let drive0 = level0*$high
  alter vb5 dc=$&drive5
  alter vb4 dc=$&drive4
  alter vb3 dc=$&drive3
  alter vb2 dc=$&drive2
  alter vb1 dc=$&drive1
  alter vb0 dc=$&drive0
  op
  let vth = (v(outn)-v(outp))*1e3
  let dnl = abs((vth - $previous)/$lsbv - 1)
  if dnl > $worst
    set worst = $&dnl
  end
  if $codev = 28
    set at28 = $&vth
  end
  set previous = $&vth
  let count = $ran + 1
  set ran = $&count
  let next = code + 1
  set codev = $&next
  destroy all
end

let codes_run = $ran
let dnl_lsb = $worst
let vth28_mv = $at28
let lsb_mv = $lsbv
let vth63_mv = $previous
print codes_run dnl_lsb vth28_mv lsb_mv vth63_mv
.endc

.end
