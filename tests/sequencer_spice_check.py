#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

INPUTS = "CLK RST_N HOLD ALPHA1 ALPHA0 CMPA CMPB".split()
LINES = ("PH0 PH1 PH2 PH3 PE CP1 CP2 A1 A2 FV1 FV2 ZC IP1 IN1 IP2 IN2 D1P D1N D2P D2N "
         "SP0 SP1 SP2 SP3 SN0 SN1 SN2 SN3 CLR LATA LATB DOUT0 DOUT1 DCLK PL0 PL1 PL2 PL3").split()

PERIOD = 3.125
CLOCK_DELAY = 1.0
EDGE = 0.1
RELEASE = 5.0
SAMPLE_AFTER_EDGE = 1.5


def pulse_crossings(delay, width, period, stop):
    events = []
    start = delay
    while start < stop:
        events.append((start + EDGE / 2, 1))
        events.append((start + EDGE + width + EDGE / 2, 0))
        start += period
    return events


def stimulus(stop, alpha_step):
    clock_width = PERIOD / 2 - EDGE
    waves = {
        "CLK": (pulse_crossings(CLOCK_DELAY, clock_width, PERIOD, stop),
                "pulse(0 {dvdd} %gn %gp %gp %gn %gn)" % (CLOCK_DELAY, EDGE * 1e3, EDGE * 1e3, clock_width, PERIOD)),
        "RST_N": ([(RELEASE + EDGE / 2, 1)],
                  "pwl(0 0 %gn 0 %gn {dvdd})" % (RELEASE, RELEASE + EDGE)),
        "HOLD": ([], "0"),
        "ALPHA1": ([(alpha_step + EDGE / 2, 1)],
                   "pwl(0 0 %gn 0 %gn {dvdd})" % (alpha_step, alpha_step + EDGE)),
        "ALPHA0": ([], "{dvdd}"),
        "CMPA": (pulse_crossings(3.0, 37.0, 77.0, stop),
                 "pulse(0 {dvdd} 3n %gp %gp 37n 77n)" % (EDGE * 1e3, EDGE * 1e3)),
        "CMPB": (pulse_crossings(5.0, 45.0, 93.0, stop),
                 "pulse(0 {dvdd} 5n %gp %gp 45n 93n)" % (EDGE * 1e3, EDGE * 1e3)),
    }
    initial = {"CLK": 0, "RST_N": 0, "HOLD": 0, "ALPHA1": 0, "ALPHA0": 1, "CMPA": 0, "CMPB": 0}
    return waves, initial


def clock_rises(stop):
    return [t for t, level in pulse_crossings(CLOCK_DELAY, PERIOD / 2 - EDGE, PERIOD, stop) if level]


def write_reference_bench(path, waves, initial, samples, output):
    events = sorted((t, pin, level) for pin, (crossings, _) in waves.items() for t, level in crossings)
    lines = ["`timescale 1ns / 1fs", "", "module sequencer_spice_tb;", ""]
    lines.append("    logic %s;" % ", ".join("%s = 1'b%d" % (pin, initial[pin]) for pin in INPUTS))
    lines.append("    wire  %s;" % ", ".join(LINES))
    lines.append("    integer out;")
    lines.append("")
    lines.append("    sequencer dut (.*);")
    lines.append("")
    lines.append("    initial begin")
    now = 0.0
    for t, pin, level in events:
        lines.append("        #%.6f %s = 1'b%d;" % (t - now, pin, level))
        now = t
    lines.append("    end")
    lines.append("")
    lines.append("    initial begin")
    lines.append('        out = $fopen("%s", "w");' % output)
    now = 0.0
    for t in samples:
        lines.append("        #%.6f $fdisplay(out, \"%s\", %s);" % (t - now, "%b" * len(LINES), ", ".join(LINES)))
        now = t
    lines.append("        $fclose(out);")
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def write_deck(path, mode, waves, stop, tstep, dvdd, data):
    deck = ["sequencer %s check against the rtl" % mode]
    if mode == "gates":
        deck.append(".lib %s/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" % KIT)
        deck.append(".include %s/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" % KIT)
        deck.append(".include %s" % (ROOT / "build/sequencer/sequencer_gates.spice"))
    else:
        deck.append(".include sequencer_cosim.spice")
    deck.append(".param dvdd=%g" % dvdd)
    deck.append(".option reltol=1e-4 method=gear")
    deck.append("")
    deck.append("vdvdd dvdd 0 {dvdd}")
    for pin in INPUTS:
        deck.append("v%s %s_source 0 %s" % (pin.lower(), pin.lower(), waves[pin][1]))
        deck.append("r%s %s_source %s 50" % (pin.lower(), pin.lower(), pin.lower()))
    deck.append("xsequencer dvdd 0 %s" % " ".join(p.lower() for p in INPUTS))
    for i in range(0, len(LINES), 12):
        deck.append("+ " + " ".join(n.lower() for n in LINES[i:i + 12]))
    deck.append("+ sequencer")

    # next stage of each line is a kit buffer, on its own supply so that the
    # sequencer's supply current is measured alone
    if mode == "gates":
        deck.append("vload load_supply 0 {dvdd}")
        for name in LINES:
            deck.append("xload_%s %s_load %s load_supply 0 sg13g2_buf_2" % (name.lower(), name.lower(), name.lower()))
    deck.append("")
    deck.append(".control")
    deck.append("set num_threads=1")
    deck.append("tran %gp %gn" % (tstep * 1e3, stop))
    if mode == "gates":
        deck.append("meas tran supply_current avg i(vdvdd) from=%gn to=%gn" % (stop - 100.0, stop))
    deck.append("set wr_singlescale")
    deck.append("wrdata %s v(clk) %s" % (data, " ".join("v(%s)" % n.lower() for n in LINES)))
    deck.append("quit 0")
    deck.append(".endc")
    deck.append(".end")
    path.write_text("\n".join(deck) + "\n")


def crossings(times, values, threshold):
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if (a < threshold) != (b < threshold):
            t = times[i - 1] + (threshold - a) * (times[i] - times[i - 1]) / (b - a)
            found.append((t, 1 if b > a else 0))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["cosim", "gates"])
    parser.add_argument("--stop", type=float, help="ns")
    args = parser.parse_args()

    mode = args.mode
    stop = args.stop or (500.0 if mode == "cosim" else 230.0)
    tstep = 0.01 if mode == "cosim" else 0.05
    dvdd = 1.2
    work = ROOT / "build/sequencer" / ("check_" + mode)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    waves, initial = stimulus(stop, alpha_step=stop * 0.55)
    rises = clock_rises(stop)
    samples = [t + SAMPLE_AFTER_EDGE for t in rises if t + SAMPLE_AFTER_EDGE < stop - 0.2]

    # reference levels from the rtl
    bench = work / "reference_tb.sv"
    write_reference_bench(bench, waves, initial, samples, work / "reference.txt")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(work / "reference.vvp"),
                            str(ROOT / "rtl/sequencer.sv"), str(bench)])
    if build.returncode or subprocess.run(["vvp", "-n", str(work / "reference.vvp")],
                                          stdout=subprocess.DEVNULL).returncode:
        sys.exit("reference simulation failed")
    reference = (work / "reference.txt").read_text().split()

    if mode == "cosim":
        vvp = work / "sequencer_cosim.vvp"
        if subprocess.run(["iverilog", "-g2012", "-s", "sequencer_cosim", "-o", str(vvp),
                           str(ROOT / "rtl/sequencer_cosim.sv"), str(ROOT / "rtl/sequencer.sv")]).returncode:
            sys.exit("cosimulation build failed")
        text = (ROOT / "benches/sequencer_cosim.spice").read_text()
        text, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["%s"]' % vvp, text)
        if count != 1:
            sys.exit("no sim_args in benches/sequencer_cosim.spice")
        (work / "sequencer_cosim.spice").write_text(text)
    else:
        if not (ROOT / "build/sequencer/sequencer_gates.spice").exists():
            sys.exit("build/sequencer/sequencer_gates.spice is missing: make sequencer-gates")
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")

    deck = work / "check.spice"
    write_deck(deck, mode, waves, stop, tstep, dvdd, "lines.txt")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment,
                         stdout=open(work / "ngspice.log", "w"), stderr=subprocess.STDOUT)
    if run.returncode or not (work / "lines.txt").exists():
        sys.exit("ngspice failed, see %s" % (work / "ngspice.log"))

    columns = [[], []] + [[] for _ in LINES]
    for row in (work / "lines.txt").read_text().split("\n")[1:]:
        fields = row.split()
        if len(fields) == len(LINES) + 2:
            for i, value in enumerate(fields):
                columns[i].append(float(value) * (1e9 if i == 0 else 1.0))
    times = columns[0]
    threshold = dvdd / 2
    clock = [t for t, level in crossings(times, columns[1], threshold) if level]

    # levels at mid state against the rtl
    mismatches = 0
    index = 0
    for sample, expected in zip(samples, reference):
        while index < len(times) - 1 and times[index + 1] <= sample:
            index += 1
        for k, name in enumerate(LINES):
            level = "1" if columns[k + 2][index] > threshold else "0"
            if level != expected[k]:
                mismatches += 1
                if mismatches <= 10:
                    print("%s at %.3f ns is %s, rtl %s" % (name, sample, level, expected[k]))

    # every line edge follows a clock edge by one small delay
    delays, glitches, shortest = [], 0, 1e9
    first_edges = {}
    for k, name in enumerate(LINES):
        edges = [(t, level) for t, level in crossings(times, columns[k + 2], threshold) if t > RELEASE]
        for i, (t, level) in enumerate(edges):
            before = [c for c in clock if c <= t]
            delay = t - before[-1] if before else 1e9
            if delay > 1.0:
                glitches += 1
                print("%s edge at %.3f ns, %.3f ns after the clock" % (name, t, delay))
            else:
                delays.append(delay)
            if i:
                shortest = min(shortest, t - edges[i - 1][0])
            if t > 120.0 and (name, level) not in first_edges:
                first_edges[(name, level)] = (t, before[-1] if before else float("nan"))

    print("edges after the clear cycle (line, edge ns, clock edge ns):")
    for name in ["PH0", "PH1", "PH2", "PH3", "PE", "CP1", "CP2", "LATA", "LATB", "DCLK"]:
        for level, word in ((1, "rise"), (0, "fall")):
            if (name, level) in first_edges:
                t, c = first_edges[(name, level)]
                print("  %-5s %s %9.4f  %9.4f" % (name, word, t, c))

    print("samples = %d" % len(samples))
    print("mismatches = %d" % mismatches)
    print("glitches = %d" % glitches)
    print("delay_min_ps = %.1f" % (1e3 * min(delays)))
    print("delay_max_ps = %.1f" % (1e3 * max(delays)))
    print("shortest_pulse_ns = %.3f" % shortest)
    if mode == "gates":
        current = float(re.search(r"^supply_current\s*=\s*(\S+)", (work / "ngspice.log").read_text(), re.M).group(1))
        print("supply_power_uw = %.1f (last 100 ns, %g V)" % (-current * dvdd * 1e6, dvdd))
    if mismatches or glitches or not delays or len(samples) < 50:
        sys.exit(1)


if __name__ == "__main__":
    main()
