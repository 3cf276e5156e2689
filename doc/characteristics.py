# generates doc/characteristics.rst, the datasheet's tables of electrical characteristics and of the
# model's fitted parameters, from a recorded sign-off run (its spec/values.csv and the model bench's logs)
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import records, tap_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# row, parameter, condition, limit, scale, digits; typ shows each value that a row prints at tt, in the
# order that the condition gives
ROWS = (
    ("supply_current", "Supply current, iref included", "tt, settle released", "at most 2.0 mA", 1, 3),
    ("bandwidth", "Bandwidth, −3 dB of out over Vy", "100 fF per side, low / high range", "at least 1 GHz", 1, 3),
    ("lf_corner", "Low-frequency −3 dB corner", "low / high range", "at most 1 MHz", 1, 3),
    ("weight_linearity", "Weight linearity, nine steps", "low range, 100 MHz", "at most 1 % of full-scale output", 1, 3),
    ("thd_high", "THD, full-scale 100 MHz data, weight +FS", "high range", "at most −34 dBc", 1, 1),
    ("thd_low_stretch", "THD, full-scale 100 MHz data, weight +FS", "low range", "at most −46 dBc (stretch)", 1, 1),
    ("dynamic_range", "Dynamic range, noise to 1 GHz (estimate from .noise)", "low / high range", "at least 40 dB", 1, 2),
    ("weight_offset", "Weight offset, mean − 3σ and mean + 3σ", "tt, 50 mismatch samples, min and max are the two", "within ±3 % of weight full scale", 1, 2),
    ("function", "Tap error from k·x·y, with the sequencer", "both ranges, weights −FS, 0, +FS, high range after a power cycle", "at most 10 % of full-scale output", 1, 2),
    ("startup", "Start-up, supply at 90 % to settled", "gates from 0 V / from VDD", "at most 10 µs", 1, 2),
    ("disabled_current_tt", "Supply current with enable low", "tt, iref excluded", "at most 1 µA", 1, 3),
    ("disabled_current", "Supply current with enable low, of the enabled current", "iref excluded", "at most 1 %", 1, 3),
    ("wake_gates", "Wake, enable rising to gates within 2 mV of vbg", "through tap_ctrl, no data", "at most 10 µs", 1, 2),
    ("wake_output", "Wake, enable rising to output within 10 %", "through tap_ctrl, 10 MHz full-scale data", "at most 10 µs", 1, 2),
    ("reset_time_constant", "Gate reset time constant while settle = 1", "low / high range", "0.1 to 0.3 µs", 1, 3),
    ("cmfb_stability", "Common-mode loop phase margin", "broken at the OTA output", "at least 45°", 1, 1),
    ("cmfb_loop_gain", "Common-mode loop dc gain", "operating point", "at least 20 dB", 1, 1),
    ("model_thd_every_corner", "Model less transistors, high-range THD", "fitted at each corner", "within ±2 dB at tt", 1, 2),
    ("va_thd", "Verilog-A view less transistors, high-range THD", "tt", "within ±2 dB", 1, 2),
    ("va_bandwidth", "Verilog-A view less transistors, low-range bandwidth", "tt", "within ±10 %", 1, 2),
    ("logic_bench", "Sequencer testbench failures", "gate time constants 0.1 and 0.3 µs", "0", 1, 0),
    ("logic_reset", "Sequencer outputs unknown after reset", "Icarus, every clock edge", "0", 1, 0),
    ("flow_setup", "Sequencer setup slack, routed", "slow corner, 5 % derate, 156.25 MHz", "at least 0 ns", 1, 3),
    ("flow_hold", "Sequencer hold slack, routed", "fast corner, 5 % derate", "at least 0 ns", 1, 3),
    ("flow_violations", "Sequencer routing and DRC violations", "density rules left out", "0", 1, 0),
)

MODEL = (("k_{range}", "k (V of output per unit x·y)", 4),
         ("x_os_{range}", "x_os", 3),
         ("c_xxy_{range}", "c_xxy", 3),
         ("c_xyy_{range}", "c_xyy", 3),
         ("c_xyyy_{range}", "c_xyyy", 4),
         ("c_xxxy_{range}", "c_xxxy", 4),
         ("c_xxxyyy_{range}", "c_xxxyyy", 3),
         ("f_lf_{range}_mhz", "f_lf (MHz)", 4),
         ("f_pole_{range}_ghz", "f_p (GHz)", 4),
         ("noise_{range}_nv", "white output noise (nV/√Hz)", 3),
         ("noise_total_{range}_uv", "output noise to 1 GHz (µV rms)", 4))


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
            key = (row["row"], row["where"].split(",")[0].split()[0])
            unit = row["unit"]
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: line {number} is not row,where,value,unit") from None
        values.setdefault(key, []).append(value)
        values.setdefault((row["row"], "unit"), [unit])
    return values


def number(value, digits):
    return f"{value:.{digits}f}".replace("-", "−")


def characteristics(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Condition", "     - Min", "     - Typ (tt)", "     - Max",
             "     - Unit", "     - Specification"]
    for row, parameter, condition, limit, scale, digits in ROWS:
        found = {corner: values[(row, corner)] for corner in CORNERS if (row, corner) in values}
        if row == "weight_offset":
            found = {"tt": values.get((row, "tt"), [])} if values.get((row, "tt")) else {}
        if not found:
            raise TableError(f"no figure of row {row} at any corner")
        every = [value * scale for corner in found for value in found[corner]]
        typical = found.get("tt") if row != "weight_offset" else None
        typical_text = " / ".join(number(value * scale, digits) for value in typical) if typical else "—"
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {number(min(every), digits)}",
                  f"     - {typical_text}", f"     - {number(max(every), digits)}",
                  f"     - {values[(row, 'unit')][0]}", f"     - {limit}"]
    return lines


def model_table(run):
    parameters = {corner: records.read_log(run / "model" / corner / "command.log")[0] for corner in CORNERS}
    for corner in CORNERS:
        records.parameters(run / "model" / corner / "command.log")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Range"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name in tap_model.RANGES:
        for pattern, label, digits in MODEL:
            key = pattern.format(range=name)
            lines += [f"   * - {label}", f"     - {name}"]
            lines += ["     - " + f"{parameters[corner][key]:.{digits}g}".replace("-", "−") for corner in CORNERS]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/characteristics.py")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/tubular_tap/spec"))
    parser.add_argument("--name", required=True, help="the run, as the text names it")
    parser.add_argument("--out", default=str(ROOT / "doc/characteristics.rst"))
    options = parser.parse_args(argv)
    run = Path(options.run)

    try:
        body = characteristics(read_values(run / "values.csv"))
        model = model_table(run)
    except (TableError, records.RecordError, tap_model.ModelError) as error:
        print(f"doc/characteristics.py: {error}", file=sys.stderr)
        return 1

    text = [f".. generated by doc/characteristics.py from {options.name}; do not edit by hand", "",
            "Electrical characteristics", "--------------------------", "",
            f"Over the five corners of the specification, from {options.name}. Min and max are taken "
            "over the corners and every value that a row prints, and typ is the typical corner. Every block "
            "is extracted from its layout, with the wire loads of the extracted macro between them. The sequencer's rows "
            "come from its Icarus benches and from its routed layout, with no analog corner.", ""] + body + [
            "", "Model parameters", "----------------", "",
            f"Fitted by the model bench at each corner in {options.name}.", ""] + model
    Path(options.out).write_text("\n".join(text) + "\n")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
