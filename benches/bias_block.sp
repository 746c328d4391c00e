whilog bias cell alone: an NBR unit's current times a res_high_po, and VMID against VDD - 0.69 V

* supply and bench bias current ramped together from zero, so the run also shows that the cell starts
VDD VDD 0 PWL(0 0 10u {vdd})
VSS VSS 0 0
IBIAS VDD IBIAS PWL(0 0 10u 10u)
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* the IP's gates on the references: about 190 stage tails on NBS and 70 rectifier and XOR units on NBR
CNBS NBS VSS 20p
CNBR NBR VSS 60p
CVCAS VCAS VSS 1p
CVMID VMID VSS 5p

* an 18/6 rectifier tail unit with its drain held at 0.3 V, and a res_high_po at 0.3 V to scale it by
XMU UNIT NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
VUNIT UNIT 0 0.3
XRT RT 0 0 sky130_fd_pr__res_high_po w=1.41 l=84.3
VRT RT 0 0.3

.control
set num_threads=1
save i(vunit) i(vrt) v(vmid) v(vdd) v(nbr)
tran 50n 80u 0 200n
meas tran i_unit avg i(vunit) from=75u to=80u
meas tran i_rt avg i(vrt) from=75u to=80u
meas tran vmid_end avg v(vmid) from=75u to=80u
meas tran vdd_end avg v(vdd) from=75u to=80u
meas tran nbr_end avg v(nbr) from=75u to=80u
meas tran nbr_early avg v(nbr) from=65u to=70u

* 78.37 mV is the schematic's product at tt
let unit_ua = -1e6*i_unit
let nbr_ir_mv = unit_ua*(-0.3e-3/i_rt)
let nbr_ir_error_pct = 100*(nbr_ir_mv/78.37 - 1)
let vmid_error_mv = 1000*(vmid_end - (vdd_end - 0.69))
let nbr_settle_mv = 1000*(nbr_end - nbr_early)
echo "unit_ua = $&unit_ua"
echo "nbr_ir_mv = $&nbr_ir_mv"
echo "nbr_ir_error_pct = $&nbr_ir_error_pct"
echo "vmid_error_mv = $&vmid_error_mv"
echo "nbr_v = $&nbr_end"
echo "nbr_settle_mv = $&nbr_settle_mv"
.endc

.end
