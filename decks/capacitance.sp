* fogline capacitance {cell} {pin}
{models}
{netlist}
.param vdd={vdd} tramp=10p t0=20p tsettle=1n
.param t1={t0+tramp+tsettle}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin {pin} 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd} {t1} {vdd} {t1+tramp} 0)
{sides}
Xcell {ports} {cell}
{loads}
.control
{sweep}
.endc
.end
