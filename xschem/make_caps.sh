#!/bin/sh
# Types out the two MIM arrays, stillwake_capx.sch and stillwake_capy.sch.
set -eu
cd "$(dirname "$0")"

write() {
    cell=$1 units=$2 size=$3 note=$4
    {
        printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
        printf 'T {%s} -40 -230 0 0 0.3 0.3 {}\n' "Typed out by make_caps.sh"
        printf 'T {%s} -40 -200 0 0 0.3 0.3 {}\n' "$note"
        printf 'T {%s} -40 -170 0 0 0.3 0.3 {}\n' "Bottom plate (c1, metal3) on VSSA"
        k=0
        for side in P N; do
            i=0
            while [ $i -lt "$units" ]; do
                k=$((k + 1)); i=$((i + 1))
                x=$(( (i - 1) * 150 )); y=0
                [ $side = N ] && y=150
                printf 'C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C%d model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}\n' $x $y $k "$size" "$size"
                printf 'C {devices/lab_pin.sym} %d %d 0 1 {name=l%d lab=%s}\n' $x $((y - 30)) $((2 * k - 1)) $side
                printf 'C {devices/lab_pin.sym} %d %d 0 1 {name=l%d lab=VSSA}\n' $x $((y + 30)) $((2 * k))
            done
        done
        printf 'C {devices/iopin.sym} 1300 -100 0 0 {name=p1 lab=P}\n'
        printf 'C {devices/iopin.sym} 1300 -70 0 0 {name=p2 lab=N}\n'
        printf 'C {devices/iopin.sym} 1300 -40 0 0 {name=p3 lab=VSSA}\n'
    } > "$cell.sch"
}

write stillwake_capx 2 32 "C_X: two 32 um squares a side, 4.2 pF, the cutoff at code 4 near 2.03 MHz at tt"
write stillwake_capy 4 32 "C_Y: four 32 um squares a side, 8.3 pF, twice C_X with the 0.5 pF output load"
