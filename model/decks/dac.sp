* Ladder output at each of the 32 codes

VDDL vddl 0 {vddl}
Vref vref_source 0 0.32
Rref vref_source vref 10

* CODE BITS
.param code=31
Vb0 b0_source 0 {vddl*(code - 2*floor(code/2))}
Vb1 b1_source 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vb2 b2_source 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vb3 b3_source 0 {vddl*(floor(code/8) - 2*floor(code/16))}
Vb4 b4_source 0 {vddl*floor(code/16)}
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k

Xdac vref vdac b0 b1 b2 b3 b4 vddl 0 dac_r2r

.control
set num_threads=1
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let dac_mv = v(vdac) * 1000
  echo "dac_$&code = $&dac_mv"
  let code = code + 1
end
.endc

.end
