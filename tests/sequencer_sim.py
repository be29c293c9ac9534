#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

BENCHES = {
    "bench": ("tests/sequencer_tb.sv", "failures"),
    "reset": ("tests/sequencer_reset_tb.sv", "unknown_outputs"),
}


def run(command, log, **options):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=600, **options)
    if result.returncode:
        sys.stdout.write(Path(log).read_text()[-3000:])
        sys.exit("%s failed with exit code %d" % (command[0], result.returncode))
    return Path(log).read_text()


def simulate(work, label, sources, bench, figure):
    image = work / (label + ".vvp")
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(image)] + [str(s) for s in sources] + [str(ROOT / bench)],
        work / (label + "_compile.log"))
    output = run(["vvp", "-n", str(image)], work / (label + ".log"))
    values = re.findall(r"^%s = (\d+)$" % figure, output, re.M)
    if len(values) != 1:
        sys.stdout.write(output[-3000:])
        sys.exit("%s printed no %s" % (label, figure))
    for line in output.splitlines():
        if not line.startswith(figure) and "$finish" not in line:
            print("%s: %s" % (label, line))
    return int(values[0])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: sequencer_sim.py bench|reset")
    bench, figure = BENCHES[sys.argv[1]]
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer" / sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # rtl, then the netlist that goes to transistors on the kit's cell models
    total = simulate(work, "rtl", [ROOT / "rtl/sequencer.sv"], bench, figure)
    environment = dict(os.environ, TMPDIR="/tmp", SEQUENCER_BUILD=str(work))
    run(["yosys", "-q", "-l", str(work / "synth.log"), "-c", "rtl/sequencer_synth.tcl"],
        work / "yosys.log", cwd=ROOT, env=environment)
    total += simulate(work, "gates", [STDCELL / "verilog/sg13g2_udp.v", STDCELL / "verilog/sg13g2_stdcell.v",
                                      work / "sequencer_gates.v"], bench, figure)
    print("%s = %d" % (figure, total))


if __name__ == "__main__":
    main()
