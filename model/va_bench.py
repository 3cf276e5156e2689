import os
import sys
from pathlib import Path

from measure.response import corner
from measure.thd import thd_dbc
from measure.waveform import WaveformError, read, run
from model import bench, va_parameters
from model.bench import BenchError
from model.tap_model import DATA_FULL_SCALE

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "tubular_tap.va"
VIEW = ROOT / "build" / "views" / "tubular_tap.osdi"
PARAMETERS = ROOT / "model" / "tubular_tap_corners.spice"

REFERENCE = 100e6
THD_PERIODS = 8


def view_file(corner_name):
    if not VIEW.is_file():
        raise BenchError(f"no compiled view {VIEW} (make views writes it)")
    if VIEW.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"the compiled view {VIEW} is older than {SOURCE} (make views rebuilds it)")
    if not PARAMETERS.is_file():
        raise BenchError(f"no parameter file {PARAMETERS}")
    if corner_name not in va_parameters.read_cards(PARAMETERS):
        raise BenchError(f"{PARAMETERS} holds no card for the corner {corner_name}")
    return VIEW


def deck(header, netlist, corner_name):
    side = DATA_FULL_SCALE["high"] / 2
    return bench.prologue("tubular-tap verilog-a view beside the transistors, high-range thd and low-range "
                          "bandwidth", header, netlist) + f"""\
.include {PARAMETERS}
.option method=gear reltol=1e-4

.param high=1
vsupply vdd 0 {{vdd}}
venable enable_drive vdd 0
vrange range_drive 0 {{high*vdd}}
vsettle settle_drive 0 0

vyps yps 0 dc {{vdd-0.3}} ac 0.5 sin({{vdd-0.3}} {side:g} {REFERENCE:g})
vyns yns 0 dc {{vdd-0.3}} ac 0.5 180 sin({{vdd-0.3}} {-side:g} {REFERENCE:g})
vxps xps 0 {{vdd-0.1+0.075}}
vxns xns 0 {{vdd-0.1-0.075}}

* the view on its own copy of the fixture's pins and loads
rva_yp yps va_vyp 50
rva_yn yns va_vyn 50
rva_xp xps va_vxp 50
rva_xn xns va_vxn 50
rva_range range_drive va_range 200
rva_settle settle_drive va_settle 200
rva_enable enable_drive va_enable 200
iva_ref vdd va_iref 50u
rva_ref vdd va_iref 10meg
cva_ref vdd va_iref 0.5p
cva_loadp va_outp 0 100f
cva_loadn va_outn 0 100f
nva vdd 0 va_vyp va_vyn va_vxp va_vxn va_outp va_outn va_range va_settle va_iref va_enable tubular_tap_{corner_name}

.control
set wr_singlescale
set wr_vecnames
save outp outn va_outp va_outn
tran 20p 100n
let out = v(outp) - v(outn)
let va_out = v(va_outp) - v(va_outn)
wrdata thd_high.txt out va_out

alterparam high = 0
reset
save outp outn va_outp va_outn
ac dec 20 1meg 20g
let mag = mag(v(outp) - v(outn))
let va_mag = mag(v(va_outp) - v(va_outn))
wrdata bw_low.txt mag va_mag
.endc
.end
"""


def figures(folder):
    folder = Path(folder)
    record = read(folder / "thd_high.txt", ["time", "out", "va_out"], min_rows=100)
    sweep = read(folder / "bw_low.txt", ["frequency", "mag", "va_mag"], min_rows=10)
    try:
        thd = {side: thd_dbc(record["time"], record[column], REFERENCE, THD_PERIODS)
               for side, column in (("transistor", "out"), ("view", "va_out"))}
    except WaveformError as error:
        raise WaveformError(f"{folder / 'thd_high.txt'}: {error}") from None
    try:
        bandwidth = {side: corner(sweep["frequency"], sweep[column], REFERENCE, "bw")
                     for side, column in (("transistor", "mag"), ("view", "va_mag"))}
    except WaveformError as error:
        raise WaveformError(f"{folder / 'bw_low.txt'}: {error}") from None
    return [("thd_transistor_dbc", thd["transistor"]),
            ("thd_view_dbc", thd["view"]),
            ("va_thd_error_db", thd["view"] - thd["transistor"]),
            ("bw_transistor_ghz", bandwidth["transistor"] / 1e9),
            ("bw_view_ghz", bandwidth["view"] / 1e9),
            ("va_bw_error_pct", 100 * (bandwidth["view"] / bandwidth["transistor"] - 1))]


def simulated_figures(argv):
    try:
        folder, header, netlist = bench.environment()
        corner_name = os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise BenchError("SIGNOFF_CORNER is not set")
        view = view_file(corner_name)
        (folder / ".spiceinit").write_text(bench.spiceinit() + f"osdi {view}\n")
        (folder / "top.spice").write_text(bench.top_level())
        (folder / "view.sp").write_text(deck(header, netlist, corner_name))
        bench.simulate(folder, "view.sp", "va")
        return figures(folder)
    except (BenchError, WaveformError, OSError) as error:
        # signoff reads "name = value" from this log too, so a quoted ngspice line must not look like one
        raise WaveformError(str(error).replace(" = ", "=")) from None


def main(argv=None):
    return run("va", simulated_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
