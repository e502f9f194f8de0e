* fogline transfer {cell} {pin}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin {pin} 0 0
{sides}
Xcell {ports} {cell}
{loads}
.control
{sweep}
.endc
.end
