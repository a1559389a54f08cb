import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import couplings  # noqa: E402

CORE = """.subckt ll_core VDDA VSS VREF PCHG_N SEL PD TRIP_HI TRIP_LO
C1 TRIP_HI vl 1.5e-15
C2 vl TRIP_HI 0.25f
C3 TRIP_LO VREF 3e-17
C4 TRIP_HI VSS 2e-15
C5 sense vh 1e-15
C6 vbn vbias 1e-16
X1 sense gate VSS VSS sg13_lv_nmos w=9u l=0.3u
.ends
"""


def test_parallel_pieces_add_in_either_order():
    total = couplings.couplings(CORE)
    assert total["trip_hi", "vl"] == pytest.approx(1.75e-15)
    assert total["trip_lo", "vref"] == pytest.approx(3e-17)
    assert total["trip_hi", "vh"] == 0.0
    assert max(total.values()) == pytest.approx(1.75e-15)


def test_the_worst_is_found_whichever_output_holds_it():
    swapped = CORE.replace("TRIP_HI vl", "TRIP_LO vl").replace("vl TRIP_HI", "vl TRIP_LO")
    total = couplings.couplings(swapped)
    assert total["trip_lo", "vl"] == pytest.approx(1.75e-15)
    assert total["trip_hi", "vl"] == 0.0


def test_supply_couplings_do_not_count():
    total = couplings.couplings(CORE)
    assert all(net != "vss" for _, net in total)


@pytest.mark.parametrize("broken", [CORE.replace("1.5e-15", "lots"), CORE.replace("C3 TRIP_LO VREF 3e-17", "C3 TRIP_LO"),
                                    CORE.replace("ll_core", "ll_other"), CORE.replace("vbn vbias", "vbn vss")])
def test_a_garbled_or_missing_input_fails(broken):
    with pytest.raises(couplings.Failed):
        couplings.couplings(broken)
