"""The spec's tolerances.resim_bands and the independent re-simulation gate (char/indep/resim.py).

The spec holds the gate's bands for the entry types other than delays and transitions; they must equal the
gate's built-in table RESIM_BANDS value for value (nothing loosened), and the gate must take its bands from the
spec when the key is there: each band is changed in a copy of the spec and band() must return the changed
value. Run time: under a second (no simulation).
"""
import copy

import pytest

from char.indep import resim, spice

SP = spice.load_spec()


def test_spec_bands_equal_built_in_table():
    assert SP["tolerances"]["resim_bands"] == resim.RESIM_BANDS


def test_gate_names_the_spec_as_source():
    assert resim.bands_source(SP) == "spec tolerances.resim_bands"
    no = copy.deepcopy(SP)
    del no["tolerances"]["resim_bands"]
    assert resim.bands_source(no).startswith("built-in")


@pytest.mark.parametrize("etype", sorted(resim.KIND))
def test_gate_reads_each_band_from_the_spec(etype):
    kind = resim.KIND[etype]
    sp = copy.deepcopy(SP)
    b = sp["tolerances"]["resim_bands"][kind]
    abs_key = next(k for k in b if k.startswith("abs_") and k != "abs_frac_cv2")
    assert resim.band(etype, sp) == (b["rel"], b[abs_key])
    b["rel"] *= 3
    b[abs_key] *= 7
    assert resim.band(etype, sp) == pytest.approx((3 * SP["tolerances"]["resim_bands"][kind]["rel"],
                                                   7 * SP["tolerances"]["resim_bands"][kind][abs_key]))


def test_output_power_floor_scales_with_switching_energy():
    b = SP["tolerances"]["resim_bands"]["output_internal_power"]
    big = 10 * b["abs_pj"] / b["abs_frac_cv2"]            # a switching energy whose fraction exceeds abs_pj
    assert resim.band("rise_power", SP, big) == pytest.approx((b["rel"], b["abs_frac_cv2"] * big))
    assert resim.band("rise_power", SP, 0.0) == (b["rel"], b["abs_pj"])
