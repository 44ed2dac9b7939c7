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
# enable at 10 us, vout overshoots to 4.2 V, undershoots to 3.9 V and reaches 4.0 V at 120 us.
# from 145 us to the end at 405 us it is 4.0 V plus a 4 mV exponential of 50 us plus a 2 mV
# sawtooth of 20 us, whole periods from 145 us. cmp rises every 20 us from 150 us to 390 us,
# and the clk_a pulses between those rises are 1, 1, 1, 2, 1, none, 3 (271, 280 and 288 us,
# too far apart for one burst), then 1 each. vpump steps 30 mV at each event from 4.05 V,
# 45 mV at 228 us and 50 mV from 271 to 290 us. one p-well rises to 2.0 V at 25 us while
# vpump is 1.275 V. supply current is 100 uA before 140 us and 20 uA after, divider current
# 1.5 uA and 0.8 uA. test_measure.py derives every answer from these numbers.

LOOP_EVENTS = [(168, 30), (188, 30), (208, 30), (228, 45), (248, 30), (271, 50), (308, 30),
               (328, 30), (348, 30), (368, 30), (388, 30)]
LOOP_EXTRA_PULSES = [148, 229, 280, 288]


def loop_deck():
    early = [(0, 0), (10e-6, 0), (60e-6, 4.2), (100e-6, 3.9), (120e-6, 4.0), (145e-6, 4.005)]
    saw = [(0, 0), (145e-6, 0)]
    for period in range(13):
        begin = 145e-6 + 20e-6 * period
        saw += [(begin + 1e-9, 1e-3), (begin + 20e-6, -1e-3)]
    bypass = [(0, 1.8), (1.995e-6, 1.8), (2.005e-6, 0), (9.995e-6, 0), (10.005e-6, 1.8),
              (79.995e-6, 1.8), (80.005e-6, 0)]
    start_mode = [10e-6 + 1e-6 * count for count in range(12)]
    regulated = sorted([rise for rise, _ in LOOP_EVENTS] + LOOP_EXTRA_PULSES)
    compare = [(0, 0), (100e-6, 0), (100.01e-6, 1.8), (149e-6, 1.8), (149.01e-6, 0)]
    for rise in range(150, 391, 20):
        compare += [(rise * 1e-6 - 10e-9, 0), (rise * 1e-6, 1.8), (rise * 1e-6 + 5e-6, 1.8),
                    (rise * 1e-6 + 5.01e-6, 0)]
    vpump = [(0, 0), (10e-6, 0), (60e-6, 4.25), (120e-6, 4.05)]
    for rise, step in LOOP_EVENTS:
        top = (290e-6 if rise == 271 else rise * 1e-6 + 2e-6)
        vpump += [(rise * 1e-6, 4.05), (top, 4.05 + step * 1e-3)]
    well = [(0, 0), (20e-6, 0), (25e-6, 2.0), (30e-6, 0)]
    supply = [(0, -100e-6), (140e-6, -100e-6), (140.01e-6, -20e-6)]
    divider = [(0, 1.5e-6), (140e-6, 1.5e-6), (140.01e-6, 0.8e-6)]
    return f"""loop bench stand-in
.include loop_cells.spice
vsupply isupply 0 pwl({pwl(supply)})
vdivider idivider 0 pwl({pwl(divider)})
vearly early 0 pwl({pwl(early)})
vsaw saw 0 pwl({pwl(saw)})
bvout vout 0 v = time < 145u ? v(early) : 4 + 4m*exp(-(time-145u)/50u) + v(saw)
vpump vpump 0 pwl({pwl(vpump)})
vbyp byp 0 pwl({pwl(bypass)})
vclk clk 0 pwl({pwl(clock_pulses(start_mode + [rise * 1e-6 for rise in regulated]))})
vcmp compare 0 pwl({pwl(compare)})
vwell pwell 0 pwl({pwl(well)})
xdut vpump byp clk compare pwell dut
.subckt dut pump byp_in clk_in cmp_in well_in
rbyp byp_in byp 1
rclk clk_in clk_a 1
rcmp cmp_in cmp 1
rwell well_in well 1
xjw well pump sky130_fd_pr__model__parasitic__diode_pw2dn
.ends
rout vout 0 40meg
.control
tran 0.25u 405u
let isupply = v(isupply)
let idivider = v(idivider)
write loop_ok.ngraw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) v(xdut.well) isupply idivider
.endc
.end
"""


# kit junction stand-in, which the post scripts read as a kit device and skip
LOOP_CELLS = """.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c
r1 a c 1g
.ends
"""


# psrr bench stand-in
# 50 mV, 10 kHz on vdd from 100 us, run twice with the tone's sign reversed. vout carries
# 0.3 mV of the tone, 90 degrees behind the supply, a linear drift, and 1 mV of
# 12.5 kHz ripple that is the same in both runs, after a 50 mV step at 50 us that a fit
# over the whole trace would take in. the fit window is 100 us to 300 us.
# answer: 20*log10(50/0.3) = 44.437 dB from the difference of the two runs.

def psrr_deck(ripple="1m"):
    drift = [(0, 4.05), (50e-6, 4.05), (60e-6, 4.0), (300e-6, 4.0005)]
    return f"""psrr bench stand-in
.param tone_start=100u
.param tone_sign=1
.csparam tone_begin={{tone_start}}
vsupply vdd 0 dc 1.8 sin(1.8 {{50m*tone_sign}} 10k {{tone_start}})
vdrift base 0 pwl({pwl(drift)})
vripple ripple base sin(0 {ripple} 12.5k 0 0 10)
vtone vout ripple sin(0 {{0.3m*tone_sign}} 10k {{tone_start}} 0 -90)
rdd vdd 0 1k
rout vout 0 40meg
.control
tran 0.5u 300u
let start_mark = time*0 + tone_begin
write psrr_plus_ok.ngraw v(vout) v(vdd) start_mark
alterparam tone_sign=-1
reset
tran 0.5u 300u
let start_mark = time*0 + tone_begin
write psrr_minus_ok.ngraw v(vout) v(vdd) start_mark
.endc
.end
"""


# mismatch bench stand-ins
# ready rises at 20 us. a clk_a pulse at 10 us comes before it and must not count. vpump
# starts at 3.95 V, climbs in pulses at 22 and 24 us to 4.06 V, droops to its trip of
# 4.02 V by the next event at 45 us, which lifts it to 4.10 V by 50 us, droops to 4.02 V
# again by the last event at 70 us, and rises to 4.10 V by 75 us. cmp rises at 26 us and
# falls half a microsecond before each event. vout sits 60 mV below vpump over 600 kohm.
# answers: trip 4.02 V, step 80 mV, R_f 600 kohm, the mean from 45 to 70 us 4.06 V,
# vout_v = 4.06 / (1 + 600k / 40meg) = 4.0 V.

def mismatch_stand_in(title, name, vpump, compare, ready, rises, stop):
    return f"""{title}
vpump vpump 0 pwl({pwl(vpump)})
vcmp cmp 0 pwl({pwl(compare)})
vdrop vpump vout 60m
rf vpump vout 600k
vready ready 0 pwl({pwl(ready)})
vclk clk 0 pwl({pwl(clock_pulses(rises))})
.subckt dut clk cmp_in
rclk clk_a 0 1meg
vbuf clk_a clk 0
rcmp cmp_in cmp 1
.ends
xdut clk cmp dut
.save v(vout) v(vpump) v(xdut.clk_a) v(xdut.cmp) v(ready) @rf[i]
.control
tran 0.1u {stop}
let ifilter = @rf[i]
write {name} v(vout) v(vpump) v(xdut.clk_a) v(xdut.cmp) v(ready) ifilter
.endc
.end
"""


def mismatch_deck():
    vpump = [(0, 3.95), (22e-6, 3.94), (26e-6, 4.06), (45e-6, 4.02), (50e-6, 4.10),
             (70e-6, 4.02), (75e-6, 4.10), (80e-6, 4.09)]
    ready = [(0, 0), (19.995e-6, 0), (20.005e-6, 1.8)]
    compare = [(0, 0), (26e-6, 0), (26.01e-6, 1.8), (44.5e-6, 1.8), (44.51e-6, 0), (47e-6, 0),
               (47.01e-6, 1.8), (69.5e-6, 1.8), (69.51e-6, 0), (72e-6, 0), (72.01e-6, 1.8)]
    return mismatch_stand_in("mismatch bench stand-in", "mismatch_ok.ngraw", vpump, compare,
                             ready, [10e-6, 22e-6, 24e-6, 45e-6, 70e-6], "80u")


# the controller regulates from the start. vpump droops from 4.05 V to its trip of 4.02 V at
# the event at 15 us, rises to 4.10 V by 20 us, droops to 4.02 V by the event at 40 us and
# the run stops at 42 us. cmp falls half a microsecond before each event and rises 2 us after
# it. the answers are those of the stand-in above. the climb case adds a pulse at 1.5 us with
# cmp high for the first 0.2 us only and low again until 3 us, which must be skipped. the low
# case has that pulse in place of the one at 15 us, so its only cycle starts below the trip.

def mismatch_start_deck(name, rises=(15e-6, 40e-6), compare_from=0.0):
    vpump = [(0, 4.05), (15e-6, 4.02), (20e-6, 4.10), (40e-6, 4.02), (42e-6, 4.06)]
    ready = [(0, 1.8), (42e-6, 1.8)]
    compare = [(0, 1.8), (0.2e-6, 1.8), (0.21e-6, 0)] if compare_from else [(0, 0)]
    compare += [(compare_from, 0), (compare_from + 0.01e-6, 1.8), (14.5e-6, 1.8),
                (14.51e-6, 0), (17e-6, 0), (17.01e-6, 1.8), (39.5e-6, 1.8), (39.51e-6, 0)]
    return mismatch_stand_in("mismatch bench stand-in, regulating from the start", name, vpump,
                             compare, ready, rises, "42u")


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
    "loop.cir": (loop_deck, ["loop_ok.ngraw", "loop.cir", "loop_cells.spice"]),
    "psrr.cir": (psrr_deck, ["psrr_plus_ok.ngraw", "psrr_minus_ok.ngraw"]),
    "mismatch.cir": (mismatch_deck, ["mismatch_ok.ngraw"]),
    "mismatch_start.cir": (lambda: mismatch_start_deck("mismatch_start_ok.ngraw"),
                           ["mismatch_start_ok.ngraw"]),
    "mismatch_climb.cir": (lambda: mismatch_start_deck("mismatch_climb_ok.ngraw",
                                                       (1.5e-6, 15e-6, 40e-6), 3e-6),
                           ["mismatch_climb_ok.ngraw"]),
    "mismatch_low.cir": (lambda: mismatch_start_deck("mismatch_low.ngraw", (1.5e-6, 40e-6),
                                                     3e-6),
                         ["mismatch_low.ngraw"]),
    "reader.cir": (reader_deck, ["tran_binary.ngraw", "tran_ascii.ngraw", "ac_ascii.ngraw",
                                 "ac_binary.ngraw"]),
}


def main():
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "loop_cells.spice").write_text(LOOP_CELLS)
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
