#!/bin/sh
# The start of einvp_8's disabled driver against two three_state_enable delays. Fills
# einvp_8_start.sp for every case, runs each in its own folder under BUILD, one ngspice at a
# time, and prints one Markdown table row a case.
#
#   decks/probes/einvp_8_start.sh BUILD [PDK_ROOT]
#
# The kit is found as fogline finds it, under PDK_ROOT (the argument, else $PDK_ROOT, else
# /opt/pdk). The subcircuit is the one fogline's benches simulate, as `fogline netlist` writes
# it. FOGLINE names the binary, target/release/fogline of this tree by default.
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 BUILD [PDK_ROOT]" >&2
    exit 2
fi
PDK_ROOT=${2:-${PDK_ROOT:-/opt/pdk}}
export PDK_ROOT
here=$(cd "$(dirname "$0")" && pwd)
top=$(cd "$here/../.." && pwd)
fogline=${FOGLINE:-$top/target/release/fogline}
template=$here/einvp_8_start.sp
mkdir -p "$1"
build=$(cd "$1" && pwd)

fail() {
    echo "einvp_8_start: $*" >&2
    exit 1
}

[ -x "$fogline" ] || fail "no fogline binary at $fogline (cargo build --release --locked)"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# sums of times in seconds
add() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.17g", a + b }'
}

# share of VDD
level() {
    awk -v percent="$1" -v vdd="$2" 'BEGIN { printf "%.17g", percent / 100 * vdd }'
}

# model lines of one corner, as fogline reads them
models() {
    combined=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    [ -f "$combined" ] || fail "no model library $combined"
    awk -v section="$1" -v base="${combined%/*}" '
        {
            line = $0
            sub(/^[ \t]+/, "", line)
            sub(/[ \t]+$/, "", line)
            count = split(tolower(line), word, /[ \t]+/)
        }
        !inside { if (count == 2 && word[1] == ".lib" && word[2] == section) inside = 1; next }
        word[1] == ".endl" { ended = 1; exit }
        line == "" || line ~ /^\*/ { next }
        word[1] == ".param" { print line; next }
        word[1] == ".include" {
            split(line, part, /[ \t]+/)
            file = part[2]
            gsub(/["\047]/, "", file)
            print ".include " base "/" file
            next
        }
        { exit }
        END { if (!ended) exit 1 }' "$combined" || fail "section $1 of $combined is not as fogline reads it"
}

# kit Liberty header value
header() {
    case $1 in
        hd) liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$2.lib ;;
        hdll) liberty=$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__$2.lib.gz ;;
    esac
    [ -f "$liberty" ] || fail "no kit Liberty $liberty"
    value=$(gzip -dcf "$liberty" | awk -v name="$3" '$1 == name { value = $3; sub(/;$/, "", value); print value; exit }')
    [ -n "$value" ] || fail "$liberty has no $3"
    echo "$value"
}

# deck from name=value lines
fill() {
    awk -v models="$2" -v netlist="$3" '
        FNR == NR { at = index($0, "="); value[substr($0, 1, at - 1)] = substr($0, at + 1); next }
        $0 == "{models}" { while ((getline line < models) > 0) print line; next }
        $0 == "{netlist}" { while ((getline line < netlist) > 0) print line; next }
        {
            done = ""
            rest = $0
            while ((open = index(rest, "{")) > 0) {
                shut = index(substr(rest, open), "}")
                if (shut == 0) { print "unclosed brace: " $0 > "/dev/stderr"; exit 1 }
                name = substr(rest, open + 1, shut - 2)
                if (!(name in value)) { print "no value for {" name "}" > "/dev/stderr"; exit 1 }
                done = done substr(rest, 1, open - 1) value[name]
                rest = substr(rest, open + shut)
            }
            print done rest
        }' "$1" "$template"
}

# The points. TE's ramp (0 to 100 %), the load, the time step and the time from the ramp's
# start to the end of the transient are copied from the bench's own deck at each point, as the
# step and the end follow the characteriser's probe runs.
point() {
    case $1 in
        1)
            library=hd corner=ss_n40C_1v44 section=ss vdd=1.44 temp=-40 edge=rise
            ramp=8.3333333333333336e-12 load=1.5992819898985555e-15
            step=7.08054868141794e-13 tail=4.005663047832265e-10
            inner=xcell.a_215_309# inverse=xcell.a_27_47#
            ;;
        2)
            library=hdll corner=tt_025C_1v80 section=tt vdd=1.8 temp=25 edge=fall
            ramp=1.2371035985981818e-9 load=5e-16
            step=4.948414394392728e-12 tail=3.3037830164954546e-9
            inner=xcell.snda inverse=xcell.teb
            ;;
        3)
            library=hd corner=tt_025C_1v80 section=tt vdd=1.8 temp=25 edge=fall
            ramp=2.4468419665498483e-9 load=2.1338152360298914e-14
            step=9.787367866199392e-12 tail=6.616281578241226e-9
            inner=xcell.a_193_47# inverse=xcell.a_27_47#
            ;;
    esac
    # the kit's thresholds, and the arc's levels of A and of the rail Z leaves
    input=$(header $library $corner input_threshold_pct_rise)
    derate=$(header $library $corner slew_derate_from_library)
    if [ "$edge" = rise ]; then
        first=$(header $library $corner slew_lower_threshold_pct_rise)
        middle=$(header $library $corner output_threshold_pct_rise)
        last=$(header $library $corner slew_upper_threshold_pct_rise)
        data=0 other=$vdd held=0 target=$vdd
    else
        first=$(header $library $corner slew_upper_threshold_pct_fall)
        middle=$(header $library $corner output_threshold_pct_fall)
        last=$(header $library $corner slew_lower_threshold_pct_fall)
        data=$vdd other=0 held=$vdd target=0
    fi
    input_level=$(level $input $vdd)
    start_level=$(level $first $vdd)
    middle_level=$(level $middle $vdd)
    end_level=$(level $last $vdd)
    models $section >"$build/$library.models.sp"
    while read -r include; do
        [ -f "$include" ] || fail "included model file $include does not exist"
    done <<EOF
$(sed -n 's/^\.include //p' "$build/$library.models.sp")
EOF
    "$fogline" netlist --library $library --cell einvp_8 --out "$build/$library.written.sp" ||
        fail "fogline netlist failed for $library einvp_8"
    grep -v '^\*' "$build/$library.written.sp" >"$build/$library.netlist.sp"
    cell=$(awk '$1 == ".subckt" { print $2; exit }' "$build/$library.netlist.sp")
    ports=$(awk '$1 == ".subckt" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' "$build/$library.netlist.sp")
    [ -n "$cell" ] || fail "no subcircuit in $build/$library.written.sp"
}

# Sources of one case. In every history TE is low and A at its level from 100 ps on, while the
# switch holds Z until it opens after the hold time. TE rises 10 ps after the switch starts to
# open, as in the bench, which opens it at 10 ps.
waves() {
    start=$1 hold=$2
    hold_start=1e-10
    case $start in
        dc | vdd | ground) release=1e-11 ;;
        *) release=$(add $hold_start $hold) ;;
    esac
    edge_at=$(add $release 1e-11)
    stop=$(add $edge_at $tail)
    settle_at=$(add $stop -1e-12)
    released=$(add $release 1e-12)
    enable_wave="0 0 $edge_at 0 $(add $edge_at $ramp) $vdd $stop $vdd"
    data_wave="0 $data $stop $data"
    initial="* from the DC state"
    case $start in
        dc) release_wave="0 1 1e-11 1 1.1e-11 0" ;;
        vdd | ground)
            release_wave="0 1 1e-11 1 1.1e-11 0"
            if [ $start = vdd ]; then initial=".ic v($inner)=$vdd"; else initial=".ic v($inner)=0"; fi
            ;;
        floating) release_wave="0 0 1e-10 0 1.01e-10 1 $release 1 $released 0" ;;
        enabled)
            # the cell drives Z to the held rail until TE falls, then A moves
            enable_wave="0 $vdd 4e-11 $vdd 6e-11 0 $edge_at 0 $(add $edge_at $ramp) $vdd $stop $vdd"
            data_wave="0 $other 8e-11 $other 1e-10 $data $stop $data"
            release_wave="0 1 $release 1 $released 0"
            ;;
        moving)
            data_wave="0 $other 6e-11 $other 8e-11 $data $stop $data"
            release_wave="0 0 1e-10 0 1.01e-10 1 $release 1 $released 0"
            ;;
    esac
}

# one case and its row
run() {
    start=$1 hold=$2 start_name=$3 hold_name=$4
    waves $start $hold
    folder=$build/$library/$start/$hold_name
    folder=$(echo "$folder" | tr ' ' '_')
    mkdir -p "$folder"
    printf 'set num_threads=1\nset ngbehavior=hsa\n' >"$folder/.spiceinit"
    cat >"$folder/values" <<EOF
library=$library
corner=$corner
start=$start
hold=$hold_name
temp=$temp
vdd=$vdd
cell=$cell
ports=$ports
enable_wave=$enable_wave
data_wave=$data_wave
held=$held
release_wave=$release_wave
load=$load
initial=$initial
step=$step
stop=$stop
input_level=$input_level
start_level=$start_level
middle_level=$middle_level
end_level=$end_level
edge=$edge
release=$release
inner=$inner
inverse=$inverse
edge_at=$edge_at
settle_at=$settle_at
derate=$derate
EOF
    fill "$folder/values" "$build/$library.models.sp" "$build/$library.netlist.sp" >"$folder/deck.sp" ||
        fail "could not fill the deck in $folder"
    (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b deck.sp >run.log 2>&1) || fail "ngspice failed (log in $folder/run.log)"
    # the error lines fogline's runner refuses
    if awk '{ lower = tolower($0) } lower ~ /^error/ || index(lower, " error:") || index(lower, "failed") || index(lower, "not found") { found = 1; print; exit } END { exit !found }' \
        "$folder/run.log" >&2; then
        fail "ngspice reported an error (log in $folder/run.log)"
    fi
    awk -v point="$library $corner" -v start="$start_name" -v hold="$hold_name" -v target=$target -v vdd=$vdd -v derate=$derate '
        $2 == "=" && NF == 3 && $1 ~ /^(delay|slew|lead|repeat|inner|output|inverse|settled)$/ {
            if ($1 in value) { print "figure " $1 " printed twice" > "/dev/stderr"; bad = 1 }
            if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "figure " $1 " is not a number: " $3 > "/dev/stderr"; bad = 1 }
            value[$1] = $3
        }
        END {
            split("delay slew lead repeat inner output inverse settled", names, " ")
            for (i = 1; i <= 8; i++) if (!(names[i] in value)) { print "figure " names[i] " missing" > "/dev/stderr"; bad = 1 }
            if (bad) exit 1
            settled = value["settled"] - target
            if (settled < -0.02 * vdd || settled > 0.02 * vdd) { print "Z did not settle: " value["settled"] " V" > "/dev/stderr"; exit 1 }
            raw = value["slew"] * derate
            if (value["slew"] <= 0 || value["lead"] < 0 || value["lead"] > raw) { print "the last threshold crossings are out of order" > "/dev/stderr"; exit 1 }
            note = value["repeat"] > 0 ? " (repeated crossing)" : ""
            printf "| %s | %s | %s | %.3f | %.3f | %.2f%s | %.2f | %.3f |\n", point, start, hold, value["inner"], value["output"], value["delay"] * 1e12, note, value["slew"] * 1e12, value["inverse"]
        }' "$folder/run.log" || fail "figures missing or wrong (log in $folder/run.log)"
}

echo "| Point | Start | Hold time | Inner node at TE's edge (V) | Z at TE's edge (V) | Delay (ps) | Slew (ps) | Inverted TE at TE's edge (V) |"
echo "|---|---|---|---|---|---|---|---|"
for number in 1 2 3; do
    point $number
    run dc 0 "DC state (bench)" "bench"
    run vdd 0 ".ic inner node at VDD" "bench"
    run ground 0 ".ic inner node at 0 V" "bench"
    for start in floating enabled moving; do
        case $start in
            floating) start_name="driver floating" ;;
            enabled) start_name="driver enabled" ;;
            moving) start_name="A moving" ;;
        esac
        for hold in "1e-10 0.1 ns" "1e-9 1 ns" "1e-8 10 ns" "1e-7 100 ns"; do
            run $start ${hold%% *} "$start_name" "${hold#* }"
        done
    done
done
