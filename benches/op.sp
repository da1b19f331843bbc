* pamsize LDO operating point bench
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout cl {cload}
VCL cl 0 0
.nodeset v(vout)=2.0 v(xdut.fb)=1.2 v(xdut.gate)={vdd - 1.2} v(xdut.mir)={vdd - 1.2}
+ v(xdut.nb)=1.0 v(xdut.pb)={vdd - 1.3} v(xdut.tail)=0.2 v(xdut.st)=0 v(xdut.st1)=2.5
* Newton gets 5000 steps before source stepping, because the extracted SG13G2 start-up node
* sits in weak inversion at -40 C and can need thousands from these guesses.
.option gminsteps=0 itl1=5000

.control
op
* ngspice gives a delivering source a negative current
let vout = v(vout)
let iq = (-i(vin) - @bl[i]) * 1e6
print vout

* Print no current where ngspice fell back to a transient operating point,
* because the load capacitor then still carries current and iq is false.
let icl = abs(i(vcl))
if icl < 1e-9
  print iq
else
  echo "op: the load capacitor carries $&icl A, so this is no DC operating point and iq is not given"
end
.endc
.end
