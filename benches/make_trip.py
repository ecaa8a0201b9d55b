#!/usr/bin/env python3
"""Writes benches/trip.sp, the trip-resistance search on the read path.

Bias, control, loads, sense amplifiers and the fuse row read at the datasheet timing.
Each read sets all eight bits to their own search point, so one run searches every bit
at once: a log bisection of seven reads per mode and polarity. The fuse starting
resistance is a source inside the fuse model, altered between reads, so the netlist is
parsed again only when a search starts. Every read goes to trip_records.txt, which
measure/trip.py turns into the trip figures.
"""

import deck

READS = 7
# mode, polarity (DIN in a margin read), lowest and highest resistance searched
SEARCHES = [
    ("normal_1", 0, 1, 20, 5000),
    ("normal_0", 0, 0, 20, 5000),
    ("margin_1", 1, 1, 2000, 40000),
    ("margin_0", 1, 0, 2000, 40000),
]


def main():
    lines = [
        "hesfuse trip bench: blown-fuse search of every bit on the read path",
        "* Written by benches/make_trip.py; change that script, not this deck.",
        "",
        ".include hesfuse_timing.inc",
        ".include ../cells/hesfuse_array.spice",
        ".include ../cells/hesfuse_colpair.spice",
        "",
        ".param search_mrg = 0 search_din = 0 latch_start = 0",
        ".param t_start = 5n",
        ".csparam t_stop = {t_start + t_sae + 30n}",
        "",
        "* supplies and bias reference",
        "Vvdd VDD 0 {vdd}",
        "Vfs FSOURCE 0 0",
        "Vbsup vdd_bench 0 {vdd}",
        "Iref ibias_gate 0 1u",
        "XPref ibias_gate ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XPout IBIAS ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* inputs through 1 kohm with 1 ns edges",
        "Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})",
        "Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)",
        "Vmrg mrg_drv 0 {search_mrg*vdd}",
        "Vdin din_drv 0 {search_din*vdd}",
        "Rrd rd_drv RD 1k",
        "Rse saenb_drv SAENB 1k",
        "Rmrg mrg_drv MRG 1k",
        "Rdin din_drv DIN 1k",
        "",
        "* read path, program drivers left out and PD held low",
        "Xbias VDD 0 IBIAS BIASEN VBP BRDY hesfuse_bias",
        "Xctrl VDD 0 RD 0 MRG DIN 0 0 0 SAENB 0 BRDY",
        "+ BIASEN LDENB PRE RWL BYPT BYPC SAEB sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 hesfuse_ctrl",
    ]
    for pair in range(4):
        a, b = 2 * pair, 2 * pair + 1
        lines.append(f"Xcp{pair} VDD 0 VBP LDENB PRE BYPT BYPC SAEB BL{a} BLB{a} BL{b} BLB{b}"
                     f" DOUT{a} DOUT{b} hesfuse_colpair")
    lines += deck.fuse_row("+" + " 0" * 16)
    lines += [
        "Cvbp VBP 0 30f",
        "",
        "* DOUT loads",
    ]
    lines += [f"Cdout{bit} DOUT{bit} 0 20f" for bit in range(8)]
    lines += ["", "* output latches start at the wrong answer, so a read that never fires fails"]
    for pair in range(4):
        for side in "AB":
            lines.append(f".ic v(xcp{pair}.xsa{side}.q)={{latch_start*vdd}}"
                         f" v(xcp{pair}.xsa{side}.qb)={{(1-latch_start)*vdd}}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set records = trip_records.txt",
        f"let reads = {READS}",
        "let r_twin = 100",
        "echo \"hesfuse_trip_records 1\" > $records",
        "echo \"reads $&reads\" >> $records",
    ]
    for name, margin, polarity, low, high in SEARCHES:
        lines += [
            "",
            f"* search {name}",
            f"let pol = {polarity}",
            f"alterparam search_mrg = {margin}",
            f"alterparam search_din = {polarity}",
            f"alterparam latch_start = {1 - polarity}",
            "reset",
            f"echo \"search {name} {polarity}\" >> $records",
            f"let low = vector(8)*0 + {low}",
            f"let high = vector(8)*0 + {high}",
            f"set name = {name}",
            "let step = 0",
            "while step < reads",
            "  let point = sqrt(low*high)",
        ]
        for bit in range(8):
            searched, twin = ("t", "c") if polarity else ("c", "t")
            lines += [
                f"  let ohm = point[{bit}]",
                f"  alter @v.xarr.x{searched}{bit}.xfuse.vstart[dc] = $&ohm",
                f"  alter @v.xarr.x{twin}{bit}.xfuse.vstart[dc] = $&r_twin",
            ]
        lines += [
            "  tran 1n $&t_stop",
            "  let last = length(time) - 1",
            "  let half = v(vdd)[last]/2",
        ]
        lines += [f"  let dout{bit} = v(dout{bit})[last]" for bit in range(8)]
        lines += [
            "  set plotname = $curplot",
            "  setplot const",
            "  let dout = vector(8)",
        ]
        lines += [f"  let dout[{bit}] = {{$plotname}}.dout{bit}" for bit in range(8)]
        lines += [
            "  let half = {$plotname}.half",
            "  destroy $plotname",
            "  let bit = 0",
            "  while bit < 8",
            "    let ohm = point[bit]",
            "    let value = dout[bit]",
            "    echo \"read $name $&bit $&ohm $&value\" >> $records",
            "    let bit = bit + 1",
            "  end",
            "  * a right read moves the upper end down, a wrong one the lower end up",
            "  let reads_one = pos(dout - half)",
            "  let right = pol*reads_one + (1 - pol)*(1 - reads_one)",
            "  let high = right*point + (1 - right)*high",
            "  let low = right*low + (1 - right)*point",
            "  let step = step + 1",
            "end",
        ]
    lines += ["echo \"end\" >> $records", ".endc", ".end"]
    deck.write("trip.sp", lines)


if __name__ == "__main__":
    main()
