whilog subtractor alone: VMAG - VMID per uA of I_A - I_B, over R_out, at three voltages of X

VDD VDD 0 {vdd}
VSS VSS 0 0
VMID VMID 0 {vdd - 0.69}

* NBR from a 4 uA unit into an 18/6 diode
IBR VDD NBR 4u
XMBR NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58

* the channels' sum cascodes as ideal sinks
IA IA VSS 45u
IB IB VSS 45u

XSUB IA IB VMAG VMID NBR VDD VSS subtractor

* ADC load on VMAG
RADC VMAG VMID 10Meg
CADC VMAG VSS 2p

* R_out replica at 1 V
XRREP REP 0 0 sky130_fd_pr__res_high_po w=2.85 l=124.71
VREP REP 0 1

* An ideal sink can hold the mirror input in a false state far below VSS.
.nodeset v(IA)={vdd - 0.7}

.control
set num_threads=1
op
let rout_ohm = -1/i(vrep)
let vmid_v = v(vmid)
set rout = $&rout_ohm
set vmid = $&vmid_v
set step = 0.5e-6

* X set through I_A - I_B about 45 uA, then I_A stepped by +/-0.5 uA
set names = ( low mid high )
set error = 0
set index = 0
foreach target 0.65 $vmid 1.35
  let difference = ($target - $vmid)/$rout
  let a_low = 45e-6 + difference/2 - $step
  let a_high = a_low + 2*$step
  let b = 45e-6 - difference/2
  set a_high = $&a_high
  alter ib dc = $&b
  alter ia dc = $&a_low
  op
  let out = v(vmag) - v(vmid)
  set first = $&out
  alter ia dc = $a_high
  op
  let ratio = (v(vmag) - v(vmid) - $first)/(2*$step*$rout)
  let next = $index + 1
  set index = $&next
  set name = $names[$index]
  echo "x_$name = $&v(ib)"
  echo "ratio_$name = $&ratio"
  let deviation = 100*abs(ratio/0.9865 - 1)
  if deviation > $error
    set error = $&deviation
  end
end

* 0.9865: the 10 MOhm ADC load costs 1.35 % of the slope
let rout_kohm = $rout/1000
echo "rout_kohm = $&rout_kohm"
echo "transfer_error_pct = $error"
.endc
.end
