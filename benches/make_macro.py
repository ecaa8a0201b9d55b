#!/usr/bin/env python3
"""Writes benches/macro.sp, the whole-macro program and read-back bench.

The pattern is programmed one bit at a time. After every program pulse FSOURCE is
dropped and both margin polarities are read, so every bit is checked while only some
are programmed: programmed bits must return their data and blank bits the inverse of
DIN. This also catches a reversed bit order or a swapped address line, which a
palindromic pattern alone would not. Then the byte is read in normal and both margin
modes, and last a read is tried with RD and PGM high at FSOURCE 4.2 V, which must be
blocked: DOUT keeps its value and no fuse carries more than 10 uA.
"""

import deck

PATTERN = 0xA5
US = 1e-6
PROGRAM_PULSE = 300e-9
# a short blow keeps the run short; the blow still needs 10 mA held for this long
BLOW_TIME = 100e-9
# program supply ramps, and the settling allowed after each ramp and pulse
RAMP = 200e-9
SETTLE = 100e-9
TIMING = deck.timing()
# Reads follow each other with RD low for exactly t_rd_low, and MRG and DIN change
# exactly t_mode_hold after the RD fall before.
READ_SPACING = TIMING["t_rd"] + TIMING["t_rd_low"]


class Wave:
    """A piecewise-linear input that steps with 1 ns edges."""

    def __init__(self, start):
        self.points = [(0.0, start)]

    def set(self, time, level, edge=1e-9):
        last = self.points[-1][1]
        if level != last:
            self.points.append((time, last))
            self.points.append((time + edge, level))

    def pwl(self):
        return " ".join(f"{t:.4g} {v}" for t, v in self.points)


def main():
    rd, saenb, mrg, pgm, din = Wave("0"), Wave("{vdd}"), Wave("0"), Wave("0"), Wave("0")
    address = [Wave("0") for _ in range(3)]
    fsource = Wave("0")
    expected = []
    time = 0.2 * US

    previous_fall = None

    def read(margin, data_in, want):
        nonlocal time, previous_fall
        change = time if previous_fall is None else previous_fall + TIMING["t_mode_hold"]
        mrg.set(change, "{vdd}" if margin else "0")
        din.set(change, "{vdd}" if data_in else "0")
        start = time + TIMING["t_mode_setup"]
        rd.points += [(start, "0"), (start + 1e-9, "{vdd}"),
                      (f"{{{start:.4g}+t_rd}}", "{vdd}"), (f"{{{start:.4g}+t_rd+1n}}", "0")]
        saenb.points += [(f"{{{start:.4g}+t_sae}}", "{vdd}"), (f"{{{start:.4g}+t_sae+1n}}", "0"),
                         (f"{{{start:.4g}+t_rd}}", "0"), (f"{{{start:.4g}+t_rd+1n}}", "{vdd}")]
        expected.append(want)
        previous_fall = start + TIMING["t_rd"]
        time += READ_SPACING

    def bits(value):
        return [(value >> bit) & 1 for bit in range(8)]

    data = bits(PATTERN)
    for bit in range(8):
        for line in range(3):
            address[line].set(time, "{vdd}" if (bit >> line) & 1 else "0")
        din.set(time, "{vdd}" if data[bit] else "0")
        fsource.points += [(time + SETTLE, "0"), (time + SETTLE + RAMP, "{vfsource}")]
        pulse = time + SETTLE + RAMP + SETTLE
        pgm.set(pulse, "{vdd}")
        pgm.set(pulse + PROGRAM_PULSE, "0")
        fall = pulse + PROGRAM_PULSE + SETTLE
        fsource.points += [(fall, "{vfsource}"), (fall + RAMP, "0")]
        time = fall + RAMP + SETTLE
        previous_fall = None
        for data_in in (1, 0):
            read(True, data_in, [data[b] if b <= bit else 1 - data_in for b in range(8)])

    # the whole byte in every mode
    read(False, 0, data)
    read(True, 1, data)
    read(True, 0, data)

    # RD and PGM with FSOURCE at 4.2 V: the read is blocked and DOUT is unchanged
    for line in range(3):
        address[line].set(time, "0")
    fsource.points += [(time + SETTLE, "0"), (time + SETTLE + RAMP, "{vfsource}")]
    time += SETTLE + RAMP + SETTLE
    previous_fall = None
    blocked = time + TIMING["t_mode_setup"]
    pgm.points += [(blocked + 10e-9, "0"), (blocked + 11e-9, "{vdd}"),
                   (f"{{{blocked:.4g}+t_rd-10n}}", "{vdd}"), (f"{{{blocked:.4g}+t_rd-9n}}", "0")]
    read(False, 0, data)
    stop = time + 2 * SETTLE

    def pwl(wave):
        parts = []
        for point_time, level in wave.points:
            parts.append(f"{point_time:.6g}" if isinstance(point_time, float) else point_time)
            parts.append(level)
        body = []
        for index in range(0, len(parts), 8):
            body.append("+ " + " ".join(parts[index:index + 8]))
        return "\n".join(body) + ")"

    lines = [
        "hesfuse macro bench: program a pattern bit by bit and read it back",
        "* Written by benches/make_macro.py; change that script, not this deck.",
        "",
        ".include hesfuse_harness.inc",
        "* no device bypass: with it the idle operating point of the read path can come out",
        "* with the control logic at mid-rail (access bench, ff, -40 C)",
        ".option klu bypass=0",
        "",
        f".param fuse_t_blow = {BLOW_TIME:.3g}",
        "",
        "Vvdd VDD 0 {vdd}",
        "Vfs fsource_drv 0 PWL(", pwl(fsource),
        "Vrd rd_drv 0 PWL(", pwl(rd),
        "Vse saenb_drv 0 PWL(", pwl(saenb),
        "Vmrg mrg_drv 0 PWL(", pwl(mrg),
        "Vpgm pgm_drv 0 PWL(", pwl(pgm),
        "Vdin din_drv 0 PWL(", pwl(din),
    ]
    for line in range(3):
        lines += [f"Va{line} a{line}_drv 0 PWL(", pwl(address[line])]
    lines += ["", "* output latches start at 0",
              ".ic " + " ".join(f"v(xdut.xcp{p}.xsa{s.lower()}_q)=0 v(xdut.xcp{p}.xsa{s.lower()}_qb)={{vdd}}"
                                for p in range(4) for s in "AB"), ""]
    flat = " ".join(str(v) for want in expected for v in want)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.6g} 0 10n",
        "let half = v(vdd)[0]/2",
        f"compose expected values {flat}",
        f"let reads = {len(expected)}",
        "let errors = 0",
        "",
        "* DOUT at each RD fall against the expected byte",
        "let read = 0",
        "while read < reads",
        "  let count = read + 1",
        "  meas tran t_sample when v(rd)=$&half fall=$&count",
    ]
    for bit in range(8):
        lines += [
            f"  let d{bit} = -1000",
            f"  meas tran d{bit} find v(dout{bit}) at=$&t_sample",
            f"  let want = expected[8*read+{bit}]",
            f"  if d{bit} < -1",
            "    let errors = errors + 1",
            "  else",
            f"    let got = pos(d{bit} - half)",
            "    let errors = errors + abs(got - want)",
            "  end",
        ]
    lines += [
        "  let byte = " + " + ".join(f"{1 << bit}*pos(d{bit} - half)" for bit in range(8)),
        "  let wanted = " + " + ".join(f"{1 << bit}*expected[8*read+{bit}]" for bit in range(8)),
        "  echo \"byte $&count read $&byte expected $&wanted\"",
        "  let read = read + 1",
        "end",
        "",
        "* fuse currents during the blocked read",
        f"let count = {len(expected)}",
        "meas tran t_blocked_rise when v(rd)=$&half rise=$&count",
        "meas tran t_blocked_fall when v(rd)=$&half fall=$&count",
        "let peak = 0",
    ]
    for side in "tc":
        for bit in range(8):
            cell = f"xdut.xarr.x{side}{bit}"
            lines += [
                f"let i_{side}{bit} = abs(v(fsource)-v({cell}.fn))/v({cell}.xfuse.rnow)",
                f"meas tran p_{side}{bit} max i_{side}{bit} from=$&t_blocked_rise to=$&t_blocked_fall",
                f"let peak = max(peak, p_{side}{bit})",
            ]
    lines += [
        "let blocked_fuse_ua = peak*1e6",
        "echo \"blocked_fuse_ua = $&blocked_fuse_ua\"",
        "if peak > 10u",
        "  let errors = errors + 1",
        "end",
        "echo \"errors = $&errors\"",
        ".endc",
        ".end",
    ]
    deck.write("macro.sp", lines)


if __name__ == "__main__":
    main()
