* setup of nelo_dlhq_1 for a rising D against the falling GATE, scanned
* ----------------------------------------------------------------------------
* char_latch_setup.sp    independent setup scan of the plain latch
* ----------------------------------------------------------------------------

* D rises and GATE falls with 50 ps full ramps (30 ps from 20 % to 80 %).
* The D edge starts 250 ps ahead of the GATE edge and is moved towards it
* in 5 ps steps. The last lead at which Q still ends high is printed.

.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
.param lead=250p
VDD VDD 0 {vdd}
VSS VSS 0 0
VD d 0 PWL(0 0 '5n-lead-25p' 0 '5n-lead+25p' {vdd})
VG g 0 PWL(0 {vdd} 4.975n {vdd} 5.025n 0)
X1 q d g VDD VSS nelo_dlhq_1
CQ q 0 20f

.control
let lead = 250e-12
let captured = -1
while lead > -100e-12
  alterparam lead = $&lead
  reset
  tran 10p 15n 0 10p
  let last = v(q)[length(v(q)) - 1]
  if last > {half}
    let captured = lead
  else
    break
  end
  let lead = lead - 5e-12
end
echo nelo_figures_begin
print captured
echo nelo_figures_end
.endc
.end
