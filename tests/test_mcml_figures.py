"""The MCML figures (gain, swing ratio, slope ratio, static current) on the
extracted buffer at tt, and that each judged figure catches a planted
fault: a shunt that weakens the load (gain), a slow RC tail on one output
(slope ratio)."""
import pytest

from nac130 import cells
from nac130.build import write_gds
from nac130.signoff import magic
from nac130.signoff.flow import sim_stage

BUF = "nac130_mcml_buf_1"


@pytest.fixture(scope="module")
def pex(tmp_path_factory):
    work = tmp_path_factory.mktemp("mcml_figures")
    write_gds([BUF], work / "buf.gds")
    ext = magic.extract(work / "buf.gds", BUF, work / "pex", parasitic=True)
    assert ext.ok, ext.message
    return ext.spice, work


def _sim(pex, tpl, tag, extra=()):
    spice, work = pex
    return sim_stage(cells.get(BUF), spice, "tt", work / tag, tpl, extra)


def test_buffer_figures_at_tt(pex, tpl):
    m = tpl["mcml"]
    st = _sim(pex, tpl, "good")
    assert st.ok, st.message
    f = st.figures
    assert m["gain_min"] <= f["gain"] < 10
    assert f["swing_ratio"] == pytest.approx(f["swing"] / m["swing_target"])
    ssr = {k: v for k, v in f.items() if k.startswith("ssr_")}
    assert set(ssr) == {f"ssr_a_{o}_{d}" for o in ("z", "z_n") for d in ("rise", "fall")}
    # a first-order RC edge gives 3.17 (thesis App. A); the loads are not linear
    assert all(2.5 < v <= m["slope_ratio_max"] for v in ssr.values())
    # the tail sets the supply current in every state (thesis 3.3.2: within 10 %)
    assert f["idd_min"] == pytest.approx(m["tail_current"], rel=0.1)
    assert f["idd_max"] == pytest.approx(m["tail_current"], rel=0.1)


def test_weak_load_fails_gain(pex, tpl):
    # 100 k between Z and Z_N: each side sees 40 k || 50 k, gain falls below 1.4
    st = _sim(pex, tpl, "weak", ("rshunt z z_n 100k",))
    assert st.ok is False
    assert st.figures["gain"] < tpl["mcml"]["gain_min"]
    assert "DC gain" in st.message


def test_slow_tail_fails_slope_ratio(pex, tpl):
    # Z reaches ~70 % at once, then creeps through 100 k into 10 fF
    st = _sim(pex, tpl, "slow", ("rslow z zs 100k", "cslow zs 0 10f"))
    assert st.ok is False
    f = st.figures
    assert max(f["ssr_a_z_rise"], f["ssr_a_z_fall"]) > tpl["mcml"]["slope_ratio_max"]
    assert f["ssr_a_z_n_rise"] <= tpl["mcml"]["slope_ratio_max"]
    assert "slope ratio" in st.message


def _bench(name):
    from nac130 import verilog
    from nac130.signoff.benches import BenchSpec
    s = cells.get(name)
    return BenchSpec(cell=name, family=s.family, ports=list(s.ports), inputs=list(s.inputs),
                     outputs=list(s.outputs), pairs=list(s.pairs), rows=verilog.truth_table(s),
                     netlist="/dev/null", vdd=1.8, rfn=0.9, rfp=0.5, swing=0.4, temperature=25.0)


def test_every_input_times_every_output_it_moves_both_ways():
    """Full adder: A moves S in one state and CO in another; each is timed
    alone, rising and falling, for OUT and OUTB.  A one-output cell keeps
    its sequence: Gray code, then one up-down per input, then back."""
    from nac130.signoff.benches import _arcs, sequence
    b = _bench("nac130_mcml_fa_1")
    arcs = {(i, o, up) for _, i, _, o, up in _arcs(b, sequence(b))}
    for i in ("A", "B", "CI"):
        for o in ("S", "S_N", "CO", "CO_N"):
            assert {(i, o, 0), (i, o, 1)} <= arcs, (i, o)
    x = _bench("nac130_mcml_xor2_1")
    assert len(sequence(x)) == 4 + 2 * 3 + 1
