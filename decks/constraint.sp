* fogline constraint {cell} {check}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vrelated {related} 0 pwl(0 0 1 0)
Vpin {pin} 0 pwl(0 0 1 0)
{sides}
Xcell {ports} {cell}
Cload {output} 0 {load}
.control
* ramps of the related and the constrained pin at each grid point, and the waves ahead of them
compose relatedramps values {related_ramps}
compose pinramps values {pin_ramps}
compose relatedfirst values {related_first}
compose pinfirst values {pin_first}
let nrelated = length(relatedfirst)
let npin = length(pinfirst)
let point = 0
while point lt length(relatedramps)
  let rramp = relatedramps[point]
  let pramp = pinramps[point]
  let span = rramp + pramp + {span}
  let low = 0 - span
  let high = span

  * the related edge, after room for the constrained edge on either side of it
  let tedge = {first_end} + 2 * span + rramp + pramp
  let tcross = tedge + {related_share} * rramp
  let tstop = tedge + rramp + 2 * span + {settle}
  let rwave = vector(nrelated + 6)
  let i = 0
  while i lt nrelated
    let rwave[i] = relatedfirst[i]
    let i = i + 1
  end
  let rwave[nrelated] = tedge
  let rwave[nrelated + 1] = {related_from}
  let rwave[nrelated + 2] = tedge + rramp
  let rwave[nrelated + 3] = {related_to}
  let rwave[nrelated + 4] = tstop
  let rwave[nrelated + 5] = {related_to}
  alter @vrelated[pwl] = rwave
  let pwave = vector(npin + 6)
  let i = 0
  while i lt npin
    let pwave[i] = pinfirst[i]
    let i = i + 1
  end

  * the widest offset first (reference and a pass), the narrowest next (a failure), then halving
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
    let tpin = tcross - {sign} * offset - {pin_share} * pramp
    let pwave[npin] = tpin
    let pwave[npin + 1] = {pin_from}
    let pwave[npin + 2] = tpin + pramp
    let pwave[npin + 3] = {pin_to}
    let pwave[npin + 4] = tstop
    let pwave[npin + 5] = {pin_to}
    alter @vpin[pwl] = pwave
    tran {time_step} $&tstop 0 {time_step}
    let tmark = tcross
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
