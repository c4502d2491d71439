# ============================================================================
# icarus.py  The SystemVerilog model run in Icarus
# ============================================================================

import cmath
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ustra_measure.envelope import imd3, spectrum, tone_power_w
from ustra_measure.power import dbm_from_watts, pae, watts_from_dbm
from ustra_measure.sweep import column, read_wrdata

from . import table as tables

ROOT     = Path(__file__).resolve().parents[2]
SOURCES  = [ROOT / "model" / "ustra_model.sv", ROOT / "model" / "ustra_model_tb.sv"]
R_LOAD   = 50.0
STEP_S   = 0.5e-9   # STEP_NS of the testbench
SPACING  = 5e6      # two-tone spacing (Hz)
SEARCH_TOLERANCE_DB = 1e-3
SEARCH_LIMIT        = 60


@dataclass(frozen=True)
class Reading:
    pav_dbm:   float   # total available
    pout_dbm:  float   # total output
    idd_a:     float
    iccd_a:    float
    phase_deg: float | None   # CW output against the source EMF
    imd3_dbc:  float | None


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run(command, name):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name} failed with status {result.returncode}:\n{result.stdout}{result.stderr}")
    return result


def build(table_path, binary):
    path = str(Path(table_path).resolve())
    if '"' in path:
        raise ValueError(f"table path {path} holds a double quote")
    run(["iverilog", "-g2012", f'-Pustra_model_tb.TABLE_FILE="{path}"',
         "-o", str(binary), *map(str, SOURCES)], "iverilog")


def simulate(binary, record, pav_dbm, spacing_hz, samples):
    Path(record).unlink(missing_ok=True)
    run(["vvp", "-n", str(binary), f"+out={record}", f"+pav_dbm={pav_dbm:.9f}",
         f"+spacing_hz={spacing_hz:.9g}", f"+samples={samples}"], "vvp")
    return read_wrdata(record)


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, table_path, work):
        self.table = tables.read(table_path)
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.binary = self.work / "ustra_model.vvp"
        self.record = self.work / "ustra_model.dat"
        build(table_path, self.binary)

    def simulate(self, pav_dbm, spacing_hz, samples):
        return simulate(self.binary, self.record, pav_dbm, spacing_hz, samples)

    # ------------------------------------------------------------------------
    # CW and two-tone readings
    # ------------------------------------------------------------------------

    def cw(self, pav_dbm):
        columns = self.simulate(pav_dbm, 0.0, 2)
        out = complex(column(columns, "out_i")[-1], column(columns, "out_q")[-1])
        emf = complex(column(columns, "in_i")[-1], column(columns, "in_q")[-1])
        pout_w = abs(out) ** 2 / (2.0 * R_LOAD)
        return Reading(pav_dbm, dbm_from_watts(pout_w), column(columns, "idd")[-1],
                       column(columns, "iccd")[-1], math.degrees(cmath.phase(out / emf)), None)

    def two_tone(self, pav_dbm):
        # one period of the spacing, both ends included
        samples = round(1.0 / SPACING / STEP_S) + 1
        columns = self.simulate(pav_dbm, SPACING, samples)
        time = column(columns, "time")
        out_i, out_q = column(columns, "out_i"), column(columns, "out_q")
        start, stop = time[0], time[0] + 1.0 / SPACING
        result = spectrum(time, out_i, out_q, -SPACING / 2, SPACING / 2, start, stop)
        return Reading(pav_dbm, dbm_from_watts(tone_power_w(result, R_LOAD)),
                       float(column(columns, "idd").mean()), float(column(columns, "iccd").mean()), None,
                       imd3(time, out_i, out_q, -SPACING / 2, SPACING / 2, start, stop))

    def pae_pct(self, reading):
        pdc_w = self.table.vdd * reading.idd_a + self.table.vccd * reading.iccd_a
        return pae(watts_from_dbm(reading.pout_dbm), watts_from_dbm(reading.pav_dbm), pdc_w)

    # ------------------------------------------------------------------------
    # Drive for a given output
    # ------------------------------------------------------------------------
    # Bisection on the drive in dB, between 30 dB below the first table point
    # and the last one. Output power never falls with drive in the model.

    def drive_for(self, target_dbm, measure):
        low = self.table.points[0].pin_dbm - 30.0
        high = self.table.points[-1].pin_dbm
        lowest, highest = measure(low), measure(high)
        if not lowest.pout_dbm <= target_dbm <= highest.pout_dbm:
            raise ValueError(f"the model's output spans {lowest.pout_dbm:.3f} to {highest.pout_dbm:.3f} dBm "
                             f"over its table, not {target_dbm:.3f} dBm")
        for _ in range(SEARCH_LIMIT):
            middle = measure(0.5 * (low + high))
            if abs(middle.pout_dbm - target_dbm) <= SEARCH_TOLERANCE_DB:
                return middle
            if middle.pout_dbm < target_dbm:
                low = middle.pav_dbm
            else:
                high = middle.pav_dbm
        raise ValueError(f"no drive found for {target_dbm:.3f} dBm within {SEARCH_LIMIT} steps")

