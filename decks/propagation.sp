* fogline propagation {cell} {case}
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
* one column a width and load; a trailing zero keeps a single entry indexable
compose widths values {widths} 0
compose loads values {load_values} 0
compose ends values {ends} 0
compose rows values {rows} 0
* heights just under each column's curve, {near_count} a column, zero where it has none (a
* negative value would be read as a subtraction from the one before it)
compose nears values {nears} 0
* Every variable is made here, ahead of the first transient: one made after it would belong to
* that transient's plot and be gone once the next transient makes its own.
let runs = 0
let ci = 0
let ri = 0
let cl = 0
let h = 0
let w = 0
let top = 0
let step = 0
let tries = 0
let topend = 0
let tstop = 0
let tlast = 0
let tmax = 0
let glitch = vector(12)
let bump = 0
let bw = 0
let half = 0
let fails = 0
let settled = 0
let ran = 0
let ki = 0
while ci lt length(widths) - 1
  let w = widths[ci]
  let cl = loads[ci]
  alter cload c = cl

  * the column's endpoint first, lowered in growing steps until the glitch passes
  let h = ends[ci]
{run}
  let step = {first_step}
  let tries = 0
  while fails and (tries lt {tries})
    let h = h - step
    let step = step * 2
{run}
    let tries = tries + 1
  end
  let top = h
  echo "end height $&ci = $&h"
  echo "end bump $&ci = $&bump"
  echo "end width $&ci = $&bw"
  echo "end fails $&ci = $&fails"
  echo "end settled $&ci = $&settled"

  * the heights just under the curve, up to the endpoint
  let ki = 0
  while ki lt {near_count}
    let h = nears[ci * {near_count} + ki]
    let ran = 0
    let bump = 0
    let bw = 0
    let fails = 0
    let settled = 1
    if (h gt 0) and (h le top)
{run}
      let ran = 1
    end
    echo "near ran $&ci $&ki = $&ran"
    echo "near bump $&ci $&ki = $&bump"
    echo "near width $&ci $&ki = $&bw"
    echo "near fails $&ci $&ki = $&fails"
    echo "near settled $&ci $&ki = $&settled"
    let ki = ki + 1
  end

  * the grid heights up to the endpoint; those above it are not run
  let ri = 0
  while ri lt length(rows) - 1
    let h = rows[ri]
    let ran = 0
    let bump = 0
    let bw = 0
    let fails = 0
    let settled = 1
    if h le top
{run}
      let ran = 1
    end
    echo "ran $&ci $&ri = $&ran"
    echo "bump $&ci $&ri = $&bump"
    echo "width $&ci $&ri = $&bw"
    echo "fails $&ci $&ri = $&fails"
    echo "settled $&ci $&ri = $&settled"
    let ri = ri + 1
  end
  let ci = ci + 1
end
echo "runs = $&runs"
.endc
.end
