* fogline immunity {cell} {case}
{models}
{netlist}
.temp {temp}
.option seed=1
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin {pin} 0 pwl(0 {rest} 1 {rest})
{sides}
Xcell {ports} {cell}
Cload {output} 0 1f
{loads}
.control
* a trailing zero keeps a single load indexable
compose loads values {load_values} 0
* Every variable is made here, ahead of the first transient: one made after it would belong to
* that transient's plot and be gone once the next transient makes its own.
let runs = 0
let li = 0
let cl = 0
let h = 0
let w = 0
let fails = 0
let topend = 0
let tstop = 0
let tmax = 0
let glitch = vector(12)
let immune = 0
let narrowest = 0
let pass = 0
let fail = 0
let step = 0
let far = 0
let reached = 0
let above = 0
let widening = 0
let first = 0
let ratio = 0
let wi = 0
while li lt length(loads) - 1
  let cl = loads[li]
  alter cload c = cl

  * the narrowest width that fails at full height, by bisection on the width's logarithm
  let h = {top}
  let w = {edge}
{run}
  let immune = 0
  let narrowest = w
  if fails eq 0
    let w = {widest}
{run}
    if fails eq 0
      let immune = 1
    else
      let pass = {edge}
      let fail = {widest}
      let step = 0
      while step lt {width_steps}
        let w = sqrt(pass * fail)
{run}
        if fails
          let fail = w
        else
          let pass = w
        end
        let step = step + 1
      end
      let narrowest = fail
    end
  end

  * the far end: widening from the narrowest until the failing height is within reach of DC
  let far = narrowest
  let reached = 0
  let above = {top}
  let widening = 0
  while (widening lt {doublings}) and (reached eq 0) and (immune eq 0)
    let far = far * 2
    let w = far
    let fail = above
    let pass = {floor}
    while (fail - pass) gt {resolution}
      let h = (pass + fail) / 2
{run}
      if fails
        let fail = h
      else
        let pass = h
      end
    end
    if (fail - {dc_height}) lt {close}
      let reached = 1
    end
    let above = fail + {resolution}
    let widening = widening + 1
  end

  * the width grid from just above the narrowest to the far end, heights warm-started; zeros
  * stand in where the arc is immune or the far end was not reached
  let first = narrowest * {first_share}
  let ratio = (far / first) ^ (1 / ({points} - 1))
  let wi = 0
  let above = {top}
  while wi lt {points}
    let w = first * ratio ^ wi
    let fail = 0
    let pass = 0
    if reached eq 1
      let fail = above
      let pass = {floor}
      while (fail - pass) gt {resolution}
        let h = (pass + fail) / 2
{run}
        if fails
          let fail = h
        else
          let pass = h
        end
      end
      let above = fail + {resolution}
    end
    echo "width $&li $&wi = $&w"
    echo "height $&li $&wi = $&fail"
    echo "passed $&li $&wi = $&pass"
    let wi = wi + 1
  end
  echo "immune $&li = $&immune"
  echo "reached $&li = $&reached"
  echo "narrowest $&li = $&narrowest"
  echo "far $&li = $&far"
  let li = li + 1
end
echo "runs = $&runs"
.endc
.end
