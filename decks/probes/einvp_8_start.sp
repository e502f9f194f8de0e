* fogline probe einvp_8 enable start {library} {corner} {start} {hold}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin TE 0 pwl({enable_wave})
Vside_A A 0 pwl({data_wave})
* the bench's hold switch, closed while the release source is high
Shold Z held release 0 hold_switch
Vheld held 0 {held}
Vrelease release 0 pwl({release_wave})
.model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e12
Xcell {ports} {cell}
Cload Z 0 {load}
{initial}
.control
tran {step} {stop} 0 {step}
* times from the release on, as the history before it may cross the same levels
meas tran te_edge when v(TE)={input_level} rise=1 td={release}
meas tran first_start when v(Z)={start_level} {edge}=1 td={release}
meas tran last_start when v(Z)={start_level} {edge}=LAST td={release}
meas tran first_middle when v(Z)={middle_level} {edge}=1 td={release}
meas tran last_middle when v(Z)={middle_level} {edge}=LAST td={release}
meas tran first_end when v(Z)={end_level} {edge}=1 td={release}
meas tran last_end when v(Z)={end_level} {edge}=LAST td={release}
meas tran inner_at_edge find v({inner}) at={edge_at}
meas tran output_at_edge find v(Z) at={edge_at}
meas tran inverse_at_edge find v({inverse}) at={edge_at}
meas tran output_settled find v(Z) at={settle_at}
let probe_delay = last_middle - te_edge
let probe_slew = (last_end - last_start) / {derate}
let probe_lead = last_middle - last_start
let probe_repeat = abs(last_start - first_start) + abs(last_middle - first_middle) + abs(last_end - first_end)
echo "delay = $&probe_delay"
echo "slew = $&probe_slew"
echo "lead = $&probe_lead"
echo "repeat = $&probe_repeat"
echo "inner = $&inner_at_edge"
echo "output = $&output_at_edge"
echo "inverse = $&inverse_at_edge"
echo "settled = $&output_settled"
.endc
.end
