* fogline pulse {cell} {check}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vpin {pin} 0 pwl(0 0 1 0)
{sides}
Xcell {ports} {cell}
Cload {output} 0 {load}
.control
* the pin's ramp at each grid point, and its wave ahead of the pulse
compose pinramps values {pin_ramps}
compose pinfirst values {pin_first}
let npin = length(pinfirst)
let point = 0
while point lt length(pinramps)
  let pramp = pinramps[point]
  let low = pramp
  let high = 2 * pramp + {span}
  let tedge = {first_end}
  let tcross = tedge + {lead_share} * pramp
  let tstop = tedge + 2 * high + {settle}
  let pwave = vector(npin + 10)
  let i = 0
  while i lt npin
    let pwave[i] = pinfirst[i]
    let i = i + 1
  end

  * the widest pulse first (reference and a pass), the narrowest next (a failure), then halving
  let reference = 0
  let lowgood = 0
  let highgood = 0
  let step = 0
  while step lt {steps} + 2
    if step eq 0
      let offset = high
    else
      if step eq 1
        let offset = low
      else
        let offset = (low + high) / 2
      end
    end
    let ttrail = tcross + offset - {trail_share} * pramp
    let pwave[npin] = tedge
    let pwave[npin + 1] = {pin_from}
    let pwave[npin + 2] = tedge + pramp
    let pwave[npin + 3] = {pin_to}
    let pwave[npin + 4] = ttrail
    let pwave[npin + 5] = {pin_to}
    let pwave[npin + 6] = ttrail + pramp
    let pwave[npin + 7] = {pin_from}
    let pwave[npin + 8] = tstop
    let pwave[npin + 9] = {pin_from}
    alter @vpin[pwl] = pwave
    tran {time_step} $&tstop 0 {time_step}
    let tmark = {timed}
{judge}
    if step eq 0
      let highgood = good
    else
      if step eq 1
        let lowgood = good
      else
        if good
          let high = offset
        else
          let low = offset
        end
      end
    end
    let step = step + 1
  end
  echo "value_$&point = $&high"
  echo "reference_$&point = $&reference"
  echo "high_good_$&point = $&highgood"
  echo "low_good_$&point = $&lowgood"
  let point = point + 1
end
.endc
.end
