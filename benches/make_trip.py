#!/usr/bin/env python3
"""Writes benches/trip.sp, the trip-resistance search on the read path.

Bias, control, loads, sense amplifiers and the fuse row read at the datasheet timing.
Each read sets all eight bits to their own search point, so one run searches every bit
at once by log bisection. The fuse starting resistance is a source inside the fuse
model and MRG and DIN are bench sources, all altered between reads, so the netlist is
parsed once a run. Every read goes to trip_records.txt, with DOUT and the difference of
the StrongARM outputs, which measure/trip.py turns into the trip figures. A read whose
amplifier has not decided when RD falls counts as wrong, whatever DOUT still holds.

The first read has both fuses of every bit at the twin's 100 ohm. An amplifier that
reads 1 there trips above 100 ohm only for a blown complement fuse, and one that reads
0 only for a blown true fuse, so the normal search takes each bit on that polarity
alone. In normal mode DIN selects nothing, so bits of both polarities share a read.
"""

import deck

R_TWIN = 100
# reads, lowest and highest resistance of each search
# The last bracket is 5.0% wide in the normal search and 3.7% in a margin search. The
# extractor reports the end of the bracket that lies on the side of the row's limit, and
# a trip above a search's upper end fails the run.
NORMAL = (6, 112, 2500)
MARGIN = (5, 5500, 17500)
# no time step over 4 ns while the sense lines settle
STEP = "1n $&t_stop 0 4n"
# 1 where a read did not start from the idle state: bias off and the input switches closed
BUSY = "pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))"


def bisection(name, reads, low, high, alters):
    """Control lines of one search over all eight bits."""
    lines = [
        f"echo \"search {name} {reads} {low} {high}\" >> $records",
        f"let low = vector(8)*0 + {low}",
        f"let high = vector(8)*0 + {high}",
        "let step = 0",
        f"while step < {reads}",
        "  let point = sqrt(low*high)",
    ]
    lines += ["  " + line for line in alters + read()]
    lines += [
        "  let last = length(time) - 1",
        "  let half = v(vdd)[last]/2",
    ]
    lines += [f"  let dout{bit} = v(dout{bit})[last]" for bit in range(8)]
    lines += [f"  let decided{bit} = abs({set_clear(bit)})" for bit in range(8)]
    lines += ["  set plotname = $curplot", "  setplot const", "  let dout = vector(8)",
              "  let decided = vector(8)"]
    lines += [f"  let dout[{bit}] = {{$plotname}}.dout{bit}" for bit in range(8)]
    lines += [f"  let decided[{bit}] = {{$plotname}}.decided{bit}" for bit in range(8)]
    lines += [
        "  let half = {$plotname}.half",
        "  let not_idle = not_idle + {$plotname}.busy",
        "  destroy $plotname",
        "  let bit = 0",
        "  while bit < 8",
        "    let ohm = point[bit]",
        "    let value = dout[bit]",
        "    let side = pol[bit]",
        "    let split = decided[bit]",
        f"    echo \"read {name} $&bit $&side $&ohm $&value $&split\" >> $records",
        "    let bit = bit + 1",
        "  end",
        "  * a right read moves the upper end down, a wrong one the lower end up",
        "  let reads_one = pos(dout - half)",
        "  let right = (pol*reads_one + (1 - pol)*(1 - reads_one))*pos(decided - half)",
        "  let high = right*point + (1 - right)*high",
        "  let low = right*low + (1 - right)*point",
        "  let step = step + 1",
        "end",
    ]
    return lines


def read():
    """One read. A read whose operating point is not the idle state is run again without
    device bypass, which let the operating point of a few sf samples converge falsely."""
    return [
        f"tran {STEP}",
        f"let busy = {BUSY}",
        "if busy > 0",
        "  set plotname = $curplot",
        "  destroy $plotname",
        "  option bypass=0",
        f"  tran {STEP}",
        "  option bypass=1",
        f"  let busy = {BUSY}",
        "end",
    ]


def amplifier(bit):
    """Prefix of a bit's sense-amplifier nets in the extracted core."""
    pair, side = divmod(bit, 2)
    return f"xcp{pair}.xsa{'ab'[side]}"


def set_clear(bit):
    """The StrongARM outputs' difference of one bit at the read's last point."""
    node = amplifier(bit)
    return f"v({node}_set)[last] - v({node}_clear)[last]"


def decided(bit):
    """Bench expression true once a bit's StrongARM has decided and DOUT has followed."""
    node = amplifier(bit)
    split = f"(v({node}_set) - v({node}_clear))"
    dout = f"(v(dout{bit}) - 0.5*v(vdd))"
    return f"(abs{split} > 0.5*v(vdd)) && (abs{dout} > 0.4*v(vdd)) && ({split}*{dout} > 0)"


def done_source():
    """The source that reads 1 once every bit has decided, for `stop when`."""
    return ("Bdone done 0 V = ((time < t_stop - 1n) && " + " &&\n+ ".join(decided(bit) for bit in range(8))
            + ") ? 1 : 0")


def latch_starts():
    """Every output latch at DOUT = 0."""
    return [f".ic v(xcp{pair}.xsa{side}_q)=0 v(xcp{pair}.xsa{side}_qb)={{vdd}}"
            for pair in range(4) for side in "ab"]


def fuse_alters(true_ohm, complement_ohm):
    """Alter every bit's two fuses to the ohm vectors (or numbers) given."""
    lines = []
    for bit in range(8):
        lines += [
            f"let ohm = {true_ohm.format(bit=bit)}",
            f"alter @v.xarr.xt{bit}.xfuse.vstart[dc] = $&ohm",
            f"let ohm = {complement_ohm.format(bit=bit)}",
            f"alter @v.xarr.xc{bit}.xfuse.vstart[dc] = $&ohm",
        ]
    return lines


def margin_searches(search):
    """Both margin searches: DIN = 1 searches the true fuse, DIN = 0 the complement."""
    lines = []
    for polarity in (1, 0):
        lines += [
            "",
            f"* margin search, DIN = {polarity}",
            f"let pol = vector(8)*0 + {polarity}",
            "let level = supply",
            "alter vmrg dc = $&level",
            f"let level = {polarity}*supply",
            "alter vdin dc = $&level",
        ]
        lines += bisection(f"margin_{polarity}", *search,
                           fuse_alters("point[{bit}]" if polarity else "r_twin",
                                       "r_twin" if polarity else "point[{bit}]"))
    return lines


def main():
    lines = [
        "hesfuse trip bench: blown-fuse search of every bit on the read path",
        "* Written by benches/make_trip.py; change that script, not this deck.",
        "",
        ".include hesfuse_readpath.inc",
        "",
        "* KLU and device bypass take a quarter off each read with the same decisions",
        ".option klu bypass=1",
        "* With gmin at 1e-12 S an operating point in margin mode came out with every control",
        "* node near mid-rail and 170 mA from VDD (one sample at sf); 1e-11 S gives the idle state.",
        "* Two other sf samples needed the read again without bypass.",
        ".option gmin=1e-11",
        ".param t_start = 5n",
        "* DOUT is taken once every bit has decided, at the latest as RD falls: near its trip an",
        "* amplifier at ss takes some 30 ns to decide",
        ".param t_stop = {t_start + t_rd}",
        ".csparam t_stop = {t_stop} supply = {vdd}",
        "",
        "Vvdd VDD 0 {vdd}",
        "",
        "* inputs with 1 ns edges, MRG and DIN altered between searches",
        "Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})",
        "Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)",
        "Vmrg mrg_drv 0 0",
        "Vdin din_drv 0 0",
    ]
    lines += [
        "",
        "* A read stops once every amplifier has decided and DOUT has followed: a decided",
        "* StrongARM and its SR latch hold until SAENb rises, after RD has fallen. The stop",
        "* must not land on the read's last point, or the next read halts at its first.",
        done_source(),
    ]
    lines += ["", "* output latches start at DOUT = 0"] + latch_starts()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set records = trip_records.txt",
        "stop when v(done) > 0.5",
        f"let r_twin = {R_TWIN}",
        "echo \"hesfuse_trip_records 5\" > $records",
        "",
        "* balanced read",
    ]
    lines += fuse_alters("r_twin", "r_twin")
    lines += read() + ["let last = length(time) - 1", "let half = v(vdd)[last]/2"]
    lines += ["* every latch must have started at DOUT = 0", "let started = 0"]
    lines += [f"let started = max(started, v(dout{bit})[0])" for bit in range(8)]
    lines += [
        "if started < half",
        "  echo \"start 0\" >> $records",
        "else",
        "  echo \"start unset\" >> $records",
        "end",
    ]
    lines += [f"let dout{bit} = v(dout{bit})[last]" for bit in range(8)]
    lines += [f"echo \"balance {bit} $&dout{bit}\" >> $records" for bit in range(8)]
    lines += ["let pol = vector(8)"]
    lines += [f"let pol[{bit}] = 1 - pos(dout{bit} - half)" for bit in range(8)]
    lines += ["set plotname = $curplot", "setplot const", "let pol = {$plotname}.pol",
              "let not_idle = {$plotname}.busy", "destroy $plotname"]
    lines += ["", "* normal search, each bit on the polarity that trips above the twin"]
    lines += bisection("normal", *NORMAL,
                       fuse_alters("pol[{bit}]*point[{bit}] + (1 - pol[{bit}])*r_twin",
                                   "(1 - pol[{bit}])*point[{bit}] + pol[{bit}]*r_twin"))
    lines += margin_searches(MARGIN)
    lines += ["", "* reads that started from an operating point other than the idle state",
              "echo \"idle $&not_idle\" >> $records"]
    lines += ["echo \"end\" >> $records", ".endc", ".end"]
    deck.write("trip.sp", lines)


if __name__ == "__main__":
    main()
