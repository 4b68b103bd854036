from pathlib import Path

import pytest

from saddle_tank.openloop.netlist import (bias_resistors, geometries, instance, open_core, pair_device, pair_names,
                                          subcircuit)
from saddle_tank.waves import MeasureError

CORE = """* a core as the extraction writes it
.subckt core TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS
xm1 TANKP g1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xm2 TANKN g2 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xcg1 TANKN g1 cap_cmim w=20u l=20u
xcg2 TANKP g2 cap_cmim w=20u l=20u
xrv1 v1 VSS VSS rhigh w=0.5u l=25u
+ b=11
xrv2 v2 VSS VSS rhigh w=0.5u l=25u b=11
cwire2 G1 TANKN 4.57e-15
cwire3 G1 TANKP 1.64e-15
.ends
.subckt other A B
r1 A B 1k
.ends
"""


def test_cut_at_m1_gate_block():
    text = open_core(CORE)
    header, body = subcircuit(text, "core_open")
    assert header[2:] == ["TANKP", "TANKN", "VBIAS", "VHOLD", "HOLDB", "VTUNE", "VSS", "GATEIN", "V1REF", "V2REF"]
    assert "xcg1 GATEIN G1 cap_cmim w=20u l=20u" in body
    assert "xcg2 TANKP g2 cap_cmim w=20u l=20u" in body
    assert "cwire2 G1 GATEIN 4.57e-15" in body
    assert "cwire3 G1 TANKP 1.64e-15" in body
    assert "xrv1 V1 V1REF VSS rhigh w=0.5u l=25u b=11" in body
    assert "xrv2 V2 V2REF VSS rhigh w=0.5u l=25u b=11" in body


def test_the_other_gate_block_is_not_cut():
    swapped = CORE.replace("xcg1 TANKN g1", "xcg1 TANKP g1").replace("xcg2 TANKP g2", "xcg2 TANKN g2")
    with pytest.raises(MeasureError, match="0 cap_cmim from TANKN to g1"):
        open_core(swapped)


def test_missing_varactor_resistor_fails():
    with pytest.raises(MeasureError, match="varactor-bias"):
        open_core(CORE.replace("xrv2 v2 VSS VSS", "xrv2 v2 VTUNE VSS"))


def test_pair_device_is_m1():
    assert pair_device(CORE) == "xpair drain gate 0 0 sg13_lv_nmos w=80u l=0.13u ng=40"
    with pytest.raises(MeasureError, match="0 nmos"):
        pair_device(CORE.replace("xm1 TANKP g1", "xm1 TANKN g1"))


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(MeasureError, match="0 definitions"):
        subcircuit(CORE, "rail")
    with pytest.raises(MeasureError, match="2 definitions"):
        subcircuit(CORE + CORE, "core")
    with pytest.raises(MeasureError, match="no .ends"):
        subcircuit(CORE.split(".ends")[0], "core")


GATES = CORE.replace(".ends\n.subckt other", "xrg1 g1 VBIAS VSS rhigh w=1u l=2u b=0\n"
                     "xrg2 g2 VBIAS VSS rhigh w=1u l=2u b=0\n.ends\n.subckt other")


def test_bias_resistors_by_node():
    assert bias_resistors(GATES) == {"G1": ["xrg1"], "G2": ["xrg2"], "V1": ["xrv1"], "V2": ["xrv2"]}


def test_series_and_parallel_resistors():
    # v1 through two in series, g2 through two in parallel
    text = GATES.replace("xrv1 v1 VSS VSS", "xrv1b m1 VSS VSS rhigh w=1u l=2u b=0\nxrv1 v1 m1 VSS")
    text = text.replace("xrg2 g2 VBIAS VSS rhigh w=1u l=2u b=0", "xrg2 g2 VBIAS VSS rhigh w=1u l=2u b=0\n"
                        "xrg2b VBIAS g2 VSS rhigh w=1u l=2u b=0")
    found = bias_resistors(text)
    assert sorted(found["V1"]) == ["xrv1", "xrv1b"] and sorted(found["G2"]) == ["xrg2", "xrg2b"]
    _, body = subcircuit(open_core(text), "core_open")
    assert "xrv1b M1 V1REF VSS rhigh w=1u l=2u b=0" in body
    assert "xrv1 V1 M1 VSS rhigh w=0.5u l=25u b=11" in body


def test_gate_without_a_resistor_to_vbias_fails():
    with pytest.raises(MeasureError, match="no rhigh from G2 to VBIAS"):
        bias_resistors(GATES.replace("xrg2 g2 VBIAS", "xrg2 g2 VHOLD"))
    with pytest.raises(MeasureError, match="shared"):
        bias_resistors(GATES.replace("xrg2 g2 VBIAS", "xrg2 g2 g1"))


CELLS = (Path(__file__).resolve().parent / "cases" / "model_cells.spice").read_text()
BIAS = {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "EN": "en", "HOLD": "hold", "THOLD": "thold", "VREF": "vref",
        "VBIAS": "vbias", "VHOLD": "vhold", "HOLDB": "holdb", "VBN": "vbn", "VBP": "vbp"}


def test_instance_in_the_netlists_port_order():
    assert instance(CELLS, "bias", "xbias", BIAS) == "xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp bias"
    shuffled = dict(reversed(list(BIAS.items())))
    assert instance(CELLS, "bias", "xbias", shuffled).split() == instance(CELLS, "bias", "xbias", BIAS).split()


def test_instance_fails_on_a_changed_port_list():
    grown = CELLS.replace("VHOLD HOLDB VBN VBP\n", "VHOLD HOLDB VBN VBP ENR\n")
    with pytest.raises(MeasureError, match=r"wire none of \['ENR'\]"):
        instance(grown, "bias", "xbias", BIAS)
    with pytest.raises(MeasureError, match=r"no longer find \['VBP'\]"):
        instance(CELLS.replace("VREF VBP VCT", "VREF VCT"), "rail", "xrail",
                 {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "EN": "en", "VREF": "vref", "VBP": "vbp", "VCT": "vct"})


def test_geometries_of_the_bias_resistors():
    names = [n for group in bias_resistors(CELLS).values() for n in group]
    assert geometries(CELLS, names) == ["w=0.5u l=25u b=11", "w=1u l=2u b=0"]
    assert geometries(CELLS, ["xrg1", "xrg2"]) == ["w=1u l=2u b=0"]
    with pytest.raises(MeasureError, match="no rhigh named xrg3"):
        geometries(CELLS, ["xrg3"])


def test_pair_names_by_side():
    assert pair_names(CELLS) == ("xm1", "xm2")
    with pytest.raises(MeasureError, match="0 nmos with drain TANKN"):
        pair_names(CELLS.replace("xm2 TANKN g2", "xm2 TANKN g1"))
