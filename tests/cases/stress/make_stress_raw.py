# generates stress_ok.ngraw beside this script, from a stand-in deck of ideal sources;
# tests/conftest.py runs it at the start of every pytest session, and its output is not committed
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
"""


def pwl(points):
    return " ".join(f"{time * 1e-6:.9g} {value:.9g}" for time, value in points)


def settle(final):
    return [(0, 0), (1, final), (8, final)]


def pulse(normal, high):
    return [(0, 0), (1, normal), (5, normal), (5.01, high), (5.5, high), (5.51, normal),
            (8, normal)]


# stand-in for run.sp and cells.spice
# every subckt instance keeps its name from the case netlist, so ngspice gives the nodes the
# names that the flattened case netlist expects, and each node is driven by a source.
# times in us, every node starts at 0 V and ramps to its level by 1 us.
#   hv 5, xa.gate 5, xa.mid 4.8, xp1.mid 4.5, xb.gate 4.5, vdd and buf_out 1.98,
#   xbuf.a_27_47# 0
#   xb.mid 4.2 except -3 from 5.01 to 5.5, out 4 except 5 over the same window
# answers, by device:
#   xb.xr1 8 at 5.01 us, r1 (out) above r0 (xb.mid), so the worst pair has its second
#     terminal high, and its ordered differences peak at 5 (r1 over sub)
#   xb.xm1 7.5 (d over s), xa.xm1 5, cout 5, xa.xr1 4.8, xa.xjw 4.8, cmid 4.5, xb.xjw 4.2,
#   each xbuf device 1.98

def stand_in_deck():
    return f"""stress case stand-in
.subckt half_a top bottom sub
vgate gate 0 pwl({pwl(settle(5))})
vmid mid 0 pwl({pwl(settle(4.8))})
.ends half_a
.subckt half_b top bottom sub
vgate gate 0 pwl({pwl(settle(4.5))})
vmid mid 0 pwl({pwl(pulse(4.2, -3))})
.ends half_b
.subckt pair top bottom vss
xa top mid vss half_a
xb mid bottom vss half_b
vmid mid 0 pwl({pwl(settle(4.5))})
.ends pair
.subckt buffer a vgnd vnb vpb vpwr x
vinner a_27_47# 0 0
vout x 0 1.98
.ends buffer
.subckt stress_top vdd vss hv out
xp1 hv out vss pair
xbuf vdd vss vss vdd vdd buf_out buffer
vout out 0 pwl({pwl(pulse(4, 5))})
.ends stress_top
vsupply vdd 0 1.98
vhigh hv 0 pwl({pwl(settle(5))})
xdut vdd 0 hv out stress_top
.control
tran 0.1u 8u
write stress_ok.ngraw
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "stand_in.cir").write_text(stand_in_deck())
        result = subprocess.run(["ngspice", "-b", "stand_in.cir"], cwd=run,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "rror" in log:
            sys.exit(f"stand_in.cir failed:\n{log}")
        shutil.copyfile(run / "stress_ok.ngraw", HERE / "stress_ok.ngraw")
        print(f"stress_ok.ngraw: {(HERE / 'stress_ok.ngraw').stat().st_size} bytes")


if __name__ == "__main__":
    main()
