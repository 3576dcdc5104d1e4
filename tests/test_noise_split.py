# ==============================================================================
# test_noise_split.py   Cases for the chopped noise estimate
# ==============================================================================

import numpy as np
import pytest

from benches.noise_post import BAND, chopped_density, device_totals, first_stage_devices
from measure import RawError


def band_file(tmp_path, name, pair, output, resistor):
    total = np.sqrt(pair ** 2 + output ** 2 + resistor ** 2)
    text = f"""inoise_total = {total:.10e}
inoise_total_n.xcore.xota.xm1.nsg13_lv_nmos = {pair:.10e}
inoise_total_n.xcore.xota.xm1.nsg13_lv_nmos_flicker = {pair * 0.9:.10e}
inoise_total_n.xcore.xota.xm1.nsg13_lv_nmos_idid = {pair * 0.4:.10e}
inoise_total_n.xcore.xota.xm6.nsg13_lv_pmos = {output:.10e}
inoise_total_n.xcore.xota.xm6.nsg13_lv_pmos_idid = {output:.10e}
inoise_total_rvin = {resistor:.10e}
inoise_total_rvin_thermal = {resistor:.10e}
"""
    path = tmp_path / name
    path.write_text(text)
    return path


def test_chopped_device_taken_at_one_megahertz(tmp_path):
    low = device_totals(band_file(tmp_path, "low.txt", 4e-7, 1e-7, 2e-7))
    high = device_totals(band_file(tmp_path, "high.txt", 1e-7, 3e-7, 2e-7))
    assert sorted(low) == ["n.xcore.xota.xm1.nsg13_lv_nmos", "n.xcore.xota.xm6.nsg13_lv_pmos", "rvin"]
    # pair from the high band, output stage and resistor from the low band
    expected = np.sqrt((1e-7 ** 2 + 1e-7 ** 2 + 2e-7 ** 2) / BAND)
    assert chopped_density(low, high, {"xm1"}) == pytest.approx(expected, rel=1e-6)


def test_bands_swapped_give_another_figure(tmp_path):
    low = device_totals(band_file(tmp_path, "low.txt", 4e-7, 1e-7, 2e-7))
    high = device_totals(band_file(tmp_path, "high.txt", 1e-7, 3e-7, 2e-7))
    assert chopped_density(high, low, {"xm1"}) > 1.5 * chopped_density(low, high, {"xm1"})


def test_totals_that_do_not_add_up_fail(tmp_path):
    path = band_file(tmp_path, "low.txt", 4e-7, 1e-7, 2e-7)
    path.write_text(path.read_text().replace("inoise_total = ", "inoise_total = 9", 1))
    with pytest.raises(RawError):
        device_totals(path)


def test_missing_total_fails(tmp_path):
    path = band_file(tmp_path, "low.txt", 4e-7, 1e-7, 2e-7)
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(RawError):
        device_totals(path)


def test_no_chopped_device_fails(tmp_path):
    low = device_totals(band_file(tmp_path, "low.txt", 4e-7, 1e-7, 2e-7))
    renamed = {name.replace("xm1", "xm7"): value for name, value in low.items()}
    with pytest.raises(RawError):
        chopped_density(renamed, renamed, {"xm1"})


CELLS = """.subckt latch vdd vss inp inn
x1 trimp inp vss vss sg13_lv_nmos w=1u l=1u
.ends latch
.subckt ota vdd vss inp inn out vbn trimp trimn mirror drive
X17 trimp inn tail vss sg13_lv_nmos w=4u l=2u
x18 vdd mirror trimn vdd sg13_lv_pmos
+ w=10u l=0.5u
x19 out drive vdd vdd sg13_lv_pmos w=36u l=0.35u
x20 vss vss vss vss sg13_lv_nmos w=4u l=2u
.ends ota
"""


def test_first_stage_found_by_drain_or_source(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    # drain on trimp, and source on trimn across a continuation line; not
    # the output stage, the dummy or the latch's device
    assert first_stage_devices(path) == {"x17", "x18"}


def test_netlist_without_ota_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("subckt ota", "subckt amp"))
    with pytest.raises(RawError):
        first_stage_devices(path)
