#!/usr/bin/env python3
"""Writes benches/program.sp, the program-current bench.

The program path alone (VPP switch, program select, the eight PD drivers and the fuse row) is
simulated, with the fuses held at 100 ohm (blowing off). The first run ramps FSOURCE and programs every bit
in turn, with DIN 1 on even bits and 0 on odd ones, for the lowest selected current and
a first look at the unselected cells. The second run starts with FSOURCE already up and
repeats the first two pulses with time steps of 0.1 ns or less, for the unselected peak
across the PD edges, which are slew-limited to 5 ns or more. A fuse that was just deselected still charges its FN node for a few tens
of ns, so each window opens 10 ns before its own PGM pulse.
"""

import deck

FUSES = [f"{side}{bit}" for bit in range(8) for side in "tc"]


def main():
    pulse_din = [1 - bit % 2 for bit in range(8)]
    lines = [
        "hesfuse program bench: selected and unselected fuse currents",
        "* Written by benches/make_program.py; change that script, not this deck.",
        "",
        ".include hesfuse_timing.inc",
        ".include ../cells/hesfuse_array.spice",
        ".option klu",
        "",
        ".param fuse_blow = 0",
        ".param fs_start = 0 t_program = 1.3u t_slot = 200n t_pulse = 100n",
        ".csparam program_start = {t_program} slot = {t_slot} pulse_width = {t_pulse}",
        "",
        "* supplies, FSOURCE through 2 ohm",
        "Vvdd VDD 0 {vdd}",
        "Vfs fsource_drv 0 PWL(0 {fs_start*vfsource} 100n {fs_start*vfsource} 1.1u {vfsource})",
        "Rfs fsource_drv FSOURCE 2",
        "",
        "* inputs through 1 kohm with 1 ns edges",
        "Vpgm pgm_drv 0 PULSE(0 {vdd} {t_program+20n} 1n 1n {t_pulse} {t_slot})",
    ]
    # address and data change 20 ns ahead of each pulse
    for line in range(3):
        points = ["0 0"]
        for bit in range(1, 8):
            old, new = (bit - 1) >> line & 1, bit >> line & 1
            if old != new:
                start = f"{{t_program+{bit}*t_slot}}"
                stop = f"{{t_program+{bit}*t_slot+1n}}"
                points.append(f"{start} {'{vdd}' if old else 0} {stop} {'{vdd}' if new else 0}")
        lines.append(f"Va{line} a{line}_drv 0 PWL(" + " ".join(points) + ")")
    din_points = ["0 {vdd}"]
    for bit in range(1, 8):
        din_points.append(f"{{t_program+{bit}*t_slot}} {'{vdd}' if pulse_din[bit - 1] else 0}"
                          f" {{t_program+{bit}*t_slot+1n}} {'{vdd}' if pulse_din[bit] else 0}")
    lines.append("Vdin din_drv 0 PWL(" + din_points[0])
    lines += ["+ " + point for point in din_points[1:]]
    lines[-1] += ")"
    lines += ["Rpgm pgm_drv PGM 1k", "Rdin din_drv DIN 1k"]
    lines += [f"Ra{line} a{line}_drv A{line} 1k" for line in range(3)]
    lines += [
        "",
        "* program path: read side idle, so RD and RWL are low",
        "Xvppsw VDD FSOURCE VPP 0 FSHI hesfuse_vppsw",
        "Xdec VDD 0 0 PGM A0 A1 A2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 hesfuse_dec",
        "Vrwl RWL 0 0",
    ]
    lines += [f"Xpd{bit} VDD VPP 0 SEL{bit} DIN PD{bit} PDB{bit} hesfuse_pddrv" for bit in range(8)]
    lines += deck.fuse_row()
    lines += [
        "Cvpp VPP 0 60f",
        "",
        ".control",
        "set num_threads=1",
        "let selected_min = 1",
        "let unselected_max = 0",
        "compose pulse_din values " + " ".join(str(value) for value in pulse_din),
        "",
        "* coarse run over all eight bits, then a fine run over the first two",
        "let run = 0",
        "while run < 2",
        "  if run = 0",
        "    let pulses = 8",
        "    let t_stop = program_start + 8*slot + 20n",
        "    tran 0.1n $&t_stop 0 2n",
        "  else",
        "    alterparam fs_start = 1",
        "    alterparam t_program = 100n",
        "    reset",
        "    let pulses = 2",
        "    let t_stop = program_start + 2*slot + 20n",
        "    tran 10p $&t_stop 0 0.1n",
        "  end",
    ]
    for fuse in FUSES:
        cell = f"xarr.x{fuse}"
        lines.append(f"  let i_{fuse} = abs(v(fsource)-v({cell}.fn))/v({cell}.xfuse.rnow)")
    lines += [
        "  let pulse = 0",
        "  while pulse < pulses",
        "    * each window opens 10 ns before PGM, once the previous fuse has settled",
        "    let t_from = program_start + pulse*slot + 10n",
        "    let t_to = t_from + slot",
        "    let t_on = t_from + pulse_width",
        "    let peaks = vector(16)",
        "    let ends = vector(16)",
    ]
    for index, fuse in enumerate(FUSES):
        lines.append(f"    meas tran p_{fuse} max i_{fuse} from=$&t_from to=$&t_to")
        lines.append(f"    meas tran e_{fuse} find i_{fuse} at=$&t_on")
        lines.append(f"    let peaks[{index}] = p_{fuse}")
        lines.append(f"    let ends[{index}] = e_{fuse}")
    lines += [
        "    * the selected fuse: true cell for DIN 1, complement cell for DIN 0",
        "    let chosen = 2*pulse + 1 - pulse_din[pulse]",
        "    let selected_min = min(selected_min, ends[chosen])",
        "    let peaks[chosen] = 0",
        "    let unselected_max = max(unselected_max, vecmax(peaks))",
        "    let pulse = pulse + 1",
        "  end",
        "  set plotname = $curplot",
        "  setplot const",
        "  let selected_min = {$plotname}.selected_min",
        "  let unselected_max = {$plotname}.unselected_max",
        "  destroy $plotname",
        "  let run = run + 1",
        "end",
        "let i_selected_ma = selected_min*1e3",
        "let i_unselected_ua = unselected_max*1e6",
        "echo \"i_selected_ma = $&i_selected_ma\"",
        "echo \"i_unselected_ua = $&i_unselected_ua\"",
        ".endc",
        ".end",
    ]
    deck.write("program.sp", lines)


if __name__ == "__main__":
    main()
