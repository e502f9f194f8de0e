* fogline nldm {cell} {arc}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin {pin} 0 pwl(0 0 20p 0 30p {vdd} 1n {vdd})
{sides}
Xcell {ports} {cell}
Cload {output} 0 1f
.control
{sweep}
.endc
.end
