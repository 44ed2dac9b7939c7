# writes the ngspice raw files beside this script, from small decks of ideal sources;
# tests/conftest.py runs it at the start of every pytest session, and its outputs are not committed
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def clock_pulses(rises, high=1.8, width=0.5e-6, edge=5e-9):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (rise + width - edge / 2, high), (rise + width + edge / 2, 0.0)]
    return points


# loop bench stand-in
# enable at 10 us, vout overshoots to 4.2 V, undershoots to 3.9 V, then rides a
# 2 mV triangle centred on 4.000 V with whole periods from 145 us to the end at 405 us.
# answers: settle 102 us (3.96 V crossed at 112 us), ripple 2 mV, largest burst in the
# window 3, byp falls through 0.9 V at 80 us where vout is 4.05 V, so handover 50 mV.
# byp also falls at 2 us, before enable, which the script must not take.

def loop_deck():
    vout = [(0, 0), (10e-6, 0), (60e-6, 4.2), (100e-6, 3.9), (120e-6, 4.0)]
    for step in range(15):
        vout.append((125e-6 + 20e-6 * step, 4.001))
        if step < 14:
            vout.append((135e-6 + 20e-6 * step, 3.999))
    bypass = [(0, 1.8), (1.995e-6, 1.8), (2.005e-6, 0), (9.995e-6, 0), (10.005e-6, 1.8),
              (79.995e-6, 1.8), (80.005e-6, 0)]
    start_mode = [10e-6 + 1e-6 * count for count in range(12)]
    regulated = [150e-6, 151e-6, 200e-6, 201e-6, 202e-6, 260e-6, 320e-6, 321e-6]
    compare = [(0, 0), (100e-6, 0), (100.01e-6, 1.8), (149e-6, 1.8), (149.01e-6, 0),
               (150e-6, 0), (150.01e-6, 1.8)]
    vpump = [(0, 0), (10e-6, 0), (60e-6, 4.25), (120e-6, 4.05)]
    return f"""loop bench stand-in
.subckt dut out pump
vbyp byp 0 pwl({pwl(bypass)})
vclk clk_a 0 pwl({pwl(clock_pulses(start_mode + regulated))})
vcmp cmp 0 pwl({pwl(compare)})
rbyp byp 0 1meg
rclk clk_a 0 1meg
rcmp cmp 0 1meg
vout out 0 pwl({pwl(vout)})
vpump pump 0 pwl({pwl(vpump)})
.ends
xdut vout vpump dut
rout vout 0 40meg
rpump vpump 0 40meg
.control
tran 5u 405u
write loop_ok.ngraw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp)
.endc
.end
"""


# psrr bench stand-in
# 50 mV, 10 kHz on vdd. vout carries 0.3 mV of the tone and a linear drift over the last
# two periods (200 us to 400 us), after a 50 mV step at 100 us that a fit over the whole
# trace would take in. answer: 20*log10(50/0.3) = 44.437 dB.

def psrr_deck():
    drift = [(0, 4.05), (100e-6, 4.05), (150e-6, 4.0), (400e-6, 4.0005)]
    return f"""psrr bench stand-in
vsupply vdd 0 sin(1.8 50m 10k 0 0 30)
vdrift base 0 pwl({pwl(drift)})
vtone vout base sin(0 0.3m 10k 0 0 -60)
rdd vdd 0 1k
rout vout 0 40meg
.control
tran 0.5u 400u
write psrr_ok.ngraw v(vout) v(vdd)
.endc
.end
"""


# mismatch bench stand-in
# ready rises at 20 us. a clk_a pulse at 10 us comes before it and must not count. vpump
# droops from 4.09 V to its trip of 4.02 V at 40 us, where an event of three pulses two
# periods apart lifts it to 4.10 V by 45 us, and droops again. vout sits 60 mV below vpump
# over 600 kohm. answers: trip 4.02 V, step 80 mV, R_f 600 kohm,
# vout_v = 4.06 / (1 + 600k / 40meg) = 4.0 V.

def mismatch_deck():
    vpump = [(0, 4.09), (10e-6, 4.08), (10.5e-6, 4.095), (40e-6, 4.02), (45e-6, 4.10),
             (80e-6, 4.05)]
    ready = [(0, 0), (19.995e-6, 0), (20.005e-6, 1.8)]
    return f"""mismatch bench stand-in
vpump vpump 0 pwl({pwl(vpump)})
vdrop vpump vout 60m
rf vpump vout 600k
vready ready 0 pwl({pwl(ready)})
vclk clk 0 pwl({pwl(clock_pulses([10e-6, 40e-6, 42e-6, 44e-6]))})
.subckt dut clk
rclk clk_a 0 1meg
vbuf clk_a clk 0
.ends
xdut clk dut
.save v(vout) v(vpump) v(xdut.clk_a) v(ready) @rf[i]
.control
tran 0.1u 80u
let ifilter = @rf[i]
write mismatch_ok.ngraw v(vout) v(vpump) v(xdut.clk_a) v(ready) ifilter
.endc
.end
"""


# reader cases
# the same transient written binary and ascii: v(xdut.mid) is half of v(in) and
# i(vin) is -v(in)/2k. the ac run is an rc low pass with its corner at 1 kHz.

def reader_deck():
    return """reader cases
.subckt half in
r1 in mid 1k
r2 mid 0 1k
.ends
.subckt lowpass in
r1 in mid 1k
c1 mid 0 159.154943091895n
.ends
vin in 0 pwl(0 0 1u 1 2u -0.5 3u 0.25)
xdut in half
vac acin 0 dc 0 ac 1
xac acin lowpass
.control
tran 0.1u 3u
write tran_binary.ngraw v(in) v(xdut.mid) i(vin)
set filetype=ascii
write tran_ascii.ngraw v(in) v(xdut.mid) i(vin)
ac lin 3 500 1500
write ac_ascii.ngraw v(acin) v(xac.mid)
set filetype=binary
write ac_binary.ngraw v(acin) v(xac.mid)
.endc
.end
"""


DECKS = {
    "loop.cir": (loop_deck, ["loop_ok.ngraw"]),
    "psrr.cir": (psrr_deck, ["psrr_ok.ngraw"]),
    "mismatch.cir": (mismatch_deck, ["mismatch_ok.ngraw"]),
    "reader.cir": (reader_deck, ["tran_binary.ngraw", "tran_ascii.ngraw", "ac_ascii.ngraw",
                                 "ac_binary.ngraw"]),
}


def main():
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text(SPICEINIT)
        for deck_name, (make, outputs) in DECKS.items():
            (run / deck_name).write_text(make())
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=run,
                                    capture_output=True, text=True)
            log = result.stdout + result.stderr
            if result.returncode != 0 or "rror" in log:
                sys.exit(f"{deck_name} failed:\n{log}")
            for output in outputs:
                shutil.copyfile(run / output, HERE / output)
                print(f"{output}: {(HERE / output).stat().st_size} bytes")


if __name__ == "__main__":
    main()
