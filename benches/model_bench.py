#!/usr/bin/env python3
"""hesfuse model bench: the real-number model against the transistors at one corner.

Block runs on the read path give the model its parameters: operating points in the read
state for each side's load current, read device, bypass and reference, and two reads for
the timing, the supply current and each amplifier's offset. The bench then runs the
model in Icarus for every bit's margin trip and searches the same trips on the
transistors, and prints the largest difference in percent with the search's resolution.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import make_trip  # noqa: E402
from measure import model as measure  # noqa: E402

# margin search of the transistors: 9 reads from 50 ohm to 50 kohm leave a 1.36% bracket.
# The range is kept this wide so that a margin read which has lost its reference, and
# trips near the twin's 100 ohm, still trips inside it.
MARGIN = (9, 50, 50000)
# operating points of the blocks in the read state: (name, true bypass, complement bypass,
# true ohm, complement ohm), a bypass 1 when closed
OPERATING_POINTS = (
    ("margin_1", 1, 0, 10e3, 100),
    ("margin_0", 0, 1, 100, 10e3),
    ("normal", 1, 1, 40e3, 40e3),
)
# timing read: every true fuse blown, so every DOUT rises from its start at 0
BLOWN = 50e3


def sense_nodes(bit):
    """SL and SLB of a bit in the extracted core."""
    pair, side = divmod(bit, 2)
    column = "ab"[side]
    return f"xcp{pair}.sl{column}", f"xcp{pair}.slb{column}"


def hold_nodes(bit):
    node = make_trip.amplifier(bit)
    return f"{node}_hold", f"{node}_holdb"


def inline(path):
    """A deck file with its .include lines replaced by the files, relative to it."""
    lines = []
    folder = os.path.dirname(path)
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".include"]:
                lines += inline(os.path.normpath(os.path.join(folder, words[1])))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def waveform_vectors():
    vectors = ["v(rd)", "v(saenb)", "v(pre)", "v(sareset)", "v(vdd)", "p_supply", "v(rwl)"]
    for bit in range(8):
        vectors += [f"v({node})" for node in sense_nodes(bit) + hold_nodes(bit)]
        vectors.append(f"v(dout{bit})")
    return vectors


def static_point(name, bypass_true, bypass_complement, true_ohm, complement_ohm):
    lines = [f"* operating point {name}", f"let level = {bypass_true}*supply",
             "alter vbypt dc = $&level", f"let level = {bypass_complement}*supply",
             "alter vbypc dc = $&level"]
    lines += make_trip.fuse_alters(str(true_ohm), str(complement_ohm))
    lines += ["op"]
    state = ["pre", "ldenb", "rwl", "vbp", "fsource"]
    lines += [f"let {node}_op = v({node})" for node in state]
    lines.append(f"echo \"state {name} " + " ".join(f"$&{node}_op" for node in state)
                 + "\" >> $records")
    for bit in range(8):
        nodes = (sense_nodes(bit)[0], f"bl{bit}", f"xarr.xt{bit}.fn",
                 sense_nodes(bit)[1], f"blb{bit}", f"xarr.xc{bit}.fn")
        lines += [f"let node{index} = v({node})" for index, node in enumerate(nodes)]
        lines.append(f"echo \"op {name} {bit} {true_ohm} $&node0 $&node1 $&node2"
                     f" {complement_ohm} $&node3 $&node4 $&node5\" >> $records")
    lines += ["set plotname = $curplot", "setplot const", "destroy $plotname"]
    return lines


def block_deck_lines(header, netlist, word_line):
    """Bias, column pairs and fuse row with their controls set by the bench, as the
    control block sets them in a read, and the word line at the level it has when SAENb
    falls."""
    lines = [
        "hesfuse model bench: operating points of bias, loads and fuse cells",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += inline(os.path.join(ROOT, "cells", "hesfuse_array.spice"))
    lines += [
        "",
        ".option klu gmin=1e-11",
        ".csparam supply = {vdd}",
        "Vvdd VDD 0 {vdd}",
        "Vfs fsource_drv 0 0",
        "Rfs fsource_drv FSOURCE 2",
        "",
        "* IBIAS from a PMOS mirror on its own supply, fed by 1 uA",
        ".param ibias_ref = 1u",
        "Vbsup vdd_bench 0 {vdd}",
        "Iref ibias_gate 0 {ibias_ref}",
        "XPref ibias_gate ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XPout IBIAS ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* read state through 1 kohm: bias and loads on, precharge off, word line at its level",
        "* at the sense edge, amplifiers idle with their input switches closed",
    ]
    for net, level in (("BIASEN", "{vdd}"), ("LDENB", "0"), ("PRE", "0"), ("RWL", f"{word_line:.4f}"),
                       ("BYPT", "{vdd}"), ("BYPC", "{vdd}"), ("SATRACK", "{vdd}"),
                       ("SARESET", "{vdd}"), ("SADRAIN", "{vdd}")):
        lines += [f"V{net.lower()} {net.lower()}_drv 0 {level}", f"R{net.lower()} {net.lower()}_drv {net} 1k"]
    lines += ["Xbias VDD 0 IBIAS BIASEN VBP LRDY BRDY hesfuse_bias"]
    for pair in range(4):
        first, second = 2 * pair, 2 * pair + 1
        lines.append(f"Xcp{pair} VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN"
                     f" BL{first} BLB{first} BL{second} BLB{second} DOUT{first} DOUT{second}"
                     " hesfuse_colpair")
    lines += ["Xarr FSOURCE RWL 0 0", make_trip.deck.BIT_LINES,
              "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hesfuse_array"]
    lines += ["", ".control", "set num_threads=1", "set records = model_records.txt"]
    for point in OPERATING_POINTS:
        lines += static_point(*point)
    lines += ["echo \"end\" >> $records", ".endc", ".end"]
    return lines


def timing_read(name, true_ohms, complement_ohms):
    lines = [f"* {name} read, normal mode", "alter vmrg dc = 0", "alter vdin dc = 0"]
    for bit in range(8):
        lines += [f"alter @v.xarr.xt{bit}.xfuse.vstart[dc] = {true_ohms[bit]}",
                  f"alter @v.xarr.xc{bit}.xfuse.vstart[dc] = {complement_ohms[bit]}"]
    lines += make_trip.read()
    lines += ["let not_idle = not_idle + busy",
              "let p_supply = -v(vdd)*i(vvdd) + v(ibias)*i(vibias)",
              f"wrdata {name}_read.txt " + " ".join(waveform_vectors()),
              "set plotname = $curplot", "setplot const", "let not_idle = {$plotname}.not_idle",
              "destroy $plotname"]
    return lines


def deck_lines(header, netlist):
    lines = [
        "hesfuse model bench: timing reads and margin search on the read path",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += inline(os.path.join(ROOT, "benches", "hesfuse_readpath.inc"))
    lines += [
        "",
        ".option klu bypass=1 gmin=1e-11",
        ".param t_start = 5n",
        ".param t_stop = {t_start + t_rd}",
        ".csparam t_stop = {t_stop} supply = {vdd}",
        "Vvdd VDD 0 {vdd}",
        "Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})",
        "Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)",
        "Vmrg mrg_drv 0 0",
        "Vdin din_drv 0 0",
        make_trip.done_source(),
    ]
    lines += make_trip.latch_starts()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set records = model_records.txt",
        "let r_twin = 100",
        "let not_idle = 0",
        "",
    ]
    twin = [make_trip.R_TWIN] * 8
    lines += timing_read("balanced", twin, twin)
    lines += timing_read("blown", [BLOWN] * 8, twin)
    lines += ["", "stop when v(done) > 0.5"]
    lines += make_trip.margin_searches(MARGIN)
    lines += ["", "echo \"idle $&not_idle\" >> $records", ".endc", ".end"]
    return lines


def run(command, folder, log, environment=None):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode:
        raise measure.ModelError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def spice(folder, header, netlist, vdd):
    """The reads, then the block operating points with the word line where the reads left
    it at the sense edge; each a deck of its own. Returns the two reads' waveforms and that
    word-line level."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     "set ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, "model_records.txt"), "w") as handle:
        handle.write(measure.HEADER + "\n")

    def deck(name, lines):
        with open(os.path.join(folder, f"model_{name}.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        run(["ngspice", "-b", f"model_{name}.sp"], folder, f"ngspice_{name}.log", environment)

    deck("reads", deck_lines(header, netlist))
    waves = {name: measure.read_waveforms(os.path.join(folder, f"{name}_read.txt"))
             for name in ("balanced", "blown")}
    word_line = measure.word_line(*waves["blown"], vdd)
    deck("blocks", block_deck_lines(header, netlist, word_line))
    return waves, word_line


def icarus(folder, parameters):
    sources = [os.path.join(ROOT, "model", name)
               for name in ("hesfuse_model.sv", "hesfuse_trip_tb.sv")]
    run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "benches"), "-o", "trip_tb.vvp"] + sources,
        folder, "iverilog.log")
    run(["vvp", "-n", "trip_tb.vvp", f"+hesfuse_params={parameters}"], folder, "model.log")
    with open(os.path.join(folder, "model.log")) as handle:
        return measure.read_model_trips(handle.read())


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: bench environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        waves, word_line = spice(folder, header, netlist, vdd)
        records = measure.read_records(os.path.join(folder, "model_records.txt"), vdd)
        parameters = measure.parameters(records, waves, vdd)
        path = os.path.join(folder, "hesfuse_params.txt")
        measure.write_parameters(path, parameters, os.environ.get("SIGNOFF_CORNER", ""), word_line)
        model = icarus(folder, path)
        brackets = measure.transistor_brackets(records, vdd)
        result = measure.compare(model, brackets)
    except measure.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
