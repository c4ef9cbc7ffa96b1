model_array: cap_array capacitance and series resistance at code 0 and each bit
* ==============================================================================
* model_array.cir  Capacitor array, for the resonator model
* ==============================================================================

.include @HEADER@
.include @NETLIST@

.param code = 0
.param bit6 = {floor(code/64)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply and code
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vgnd   vss    0      0

vcode6 scode6 0      {vdd*bit6}
vcode5 scode5 0      {vdd*bit5}
vcode4 scode4 0      {vdd*bit4}
vcode3 scode3 0      {vdd*bit3}
vcode2 scode2 0      {vdd*bit2}
vcode1 scode1 0      {vdd*bit1}
vcode0 scode0 0      {vdd*bit0}
rcode6 scode6 code6  1k
rcode5 scode5 code5  1k
rcode4 scode4 code4  1k
rcode3 scode3 code3  1k
rcode2 scode2 code2  1k
rcode1 scode1 code1  1k
rcode0 scode0 code0  1k

* ------------------------------------------------------------------------------
* Array between an opamp output and a virtual ground
* ------------------------------------------------------------------------------

* The output side is driven at vdd/2 through 50 Ohm, as an opamp output, and
* the summing-node side is held at vdd/6, the servo's V_x, through an
* ammeter. One run drives out and one drives vg, and the two give the
* admittance matrix at 4 MHz (solved by bench/model_params.tcl). -Y_12 is
* the transfer admittance, whose inverse gives the series R and C, and
* Y_11 + Y_12 is the array's own load on the summing node (switch junctions
* and the plates' parasitics to ground).

vout   sout   0      dc {vdd/2} ac 1
rout   sout   out    50
vvg    svg    0      dc {vdd/6} ac 0
rvg    svg    vgs    50
vmvg   vg     vgs    0
xarr   vg     out    code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Each line holds the code, then V(vg), V(out) and the current into vg, as
* real and imaginary parts, first driven from vg and then from out.

.control
set num_threads=1
set noaskquit

foreach probe 0 1 2 4 8 16 32 64
  alterparam code=$probe
  reset
  alter vout acmag = 0
  alter vvg acmag = 1
  ac lin 5 3.96e6 4e6
  let current = -i(vmvg)
  let r1 = real(v(vg)[4])
  let i1 = imag(v(vg)[4])
  let r2 = real(v(out)[4])
  let i2 = imag(v(out)[4])
  let r3 = real(current[4])
  let i3 = imag(current[4])
  set drive_vg = ( $&r1 $&i1 $&r2 $&i2 $&r3 $&i3 )
  destroy all
  alter vout acmag = 1
  alter vvg acmag = 0
  ac lin 5 3.96e6 4e6
  let current = -i(vmvg)
  let f = real(frequency[4])
  let r1 = real(v(vg)[4])
  let i1 = imag(v(vg)[4])
  let r2 = real(v(out)[4])
  let i2 = imag(v(out)[4])
  let r3 = real(current[4])
  let i3 = imag(current[4])
  echo "twoport: $probe $&f $drive_vg $&r1 $&i1 $&r2 $&i2 $&r3 $&i3"
  destroy all
end
.endc

.end
