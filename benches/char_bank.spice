bank characterisation: on and off capacitance, q and switch resistance per bit

xdut tp tn ct b0 b1 b2 vdd 0 bank
vdd vdd 0 dc {vdd}
vp tp 0 dc 0.6 ac 0.5
vn tn 0 dc 0.6 ac 0.5 180
vct ct 0 dc 0.6
vb0 s0 0 dc 0
vb1 s1 0 dc 0
vb2 s2 0 dc 0
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k

* unit plate at the same corner, to split the tank current by bit
xunit unit 0 cap_cmim w=8.97u l=8.97u
vunit unit 0 dc 0 ac 1

.control
set num_threads=1
op
let vddv = v(vdd)
setplot const
let w0 = 2*pi*4.8e9
let vhigh = op1.vddv
destroy all

* code 0, every bit low
ac lin 1 4.8e9 4.8e9
let y = -i(vp)
let cbank = 1e15*imag(y)/w0
let qbank = imag(y)/real(y)
let rpar = 1e-3/real(y)
let cunit = imag(-i(vunit))/w0
let cunitf = 1e15*cunit
echo "c_unit_ff = $&cunitf"
echo "c_code0_ff = $&cbank"
echo "q_code0 = $&qbank"
echo "rp_code0_kohm = $&rpar"
foreach bit 0 1 2
  let ybit = j(w0)*2^$bit*cunit*(0.5 - v(xdut.l{$bit}))
  let coff = 1e15*imag(ybit)/w0
  let qoff = imag(ybit)/real(ybit)
  if not (coff > 0 and qoff > 0)
    echo "off-state admittance is not a number, stopping"
    quit 1
  end
  echo "c_off_b{$bit}_ff = $&coff"
  echo "q_off_b{$bit} = $&qoff"
end
destroy all

* each bit high alone
foreach bit 0 1 2
  alter vb{$bit} dc = $&vhigh
  ac lin 1 4.8e9 4.8e9
  let y = -i(vp)
  let cunit = imag(-i(vunit))/w0
  let ybit = j(w0)*2^$bit*cunit*(0.5 - v(xdut.l{$bit}))
  let con = 1e15*imag(ybit)/w0
  let qon = imag(ybit)/real(ybit)
  let ron = real((v(xdut.l{$bit}) - v(xdut.r{$bit}))/ybit)
  if not (con > 0 and qon > 0 and ron > 0)
    echo "on-state admittance is not a number, stopping"
    quit 1
  end
  let cbank = 1e15*imag(y)/w0
  let qbank = imag(y)/real(y)
  echo "c_on_b{$bit}_ff = $&con"
  echo "q_on_b{$bit} = $&qon"
  echo "ron_b{$bit}_ohm = $&ron"
  echo "c_code_b{$bit}_ff = $&cbank"
  echo "q_code_b{$bit} = $&qbank"
  destroy all
  alter vb{$bit} dc = 0
end

* code 7, every bit high
alter vb0 dc = $&vhigh
alter vb1 dc = $&vhigh
alter vb2 dc = $&vhigh
ac lin 1 4.8e9 4.8e9
let y = -i(vp)
let cbank = 1e15*imag(y)/w0
let qbank = imag(y)/real(y)
echo "c_code7_ff = $&cbank"
echo "q_code7 = $&qbank"
.endc
.end
