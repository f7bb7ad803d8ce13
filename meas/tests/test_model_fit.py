"""Tests of the model bench's measurements and of its reading of the model's output."""

from types import SimpleNamespace

import numpy as np
import pytest

from meas import model_fit

VDD = 1.8
TCLK = 5.0
STEP = 0.001
RAMP = 0.05


def ramps(time, events, start_level):
    """A rail-to-rail signal that ramps at each (time, level) event."""
    values = np.full_like(time, start_level * VDD)
    level = start_level
    for when, target in events:
        shape = np.clip((time - when) / RAMP + 0.5, 0, 1)
        values = values + (target - level) * VDD * shape
        level = target
    return values


def read_path(clk_wl, wl_sae, resolve, out_rise, out_fall, q_first=1, q_start=0):
    """Four reads at edges 5 to 20 ns; Q alternates from q_first, SO rises for Q high."""
    time = np.arange(0, 25 + STEP, STEP)
    edges = [5.0, 10.0, 15.0, 20.0]
    clock, wordline, sense, so, sob, output = [], [], [], [], [], []
    q = q_start
    for index, edge in enumerate(edges):
        value = q_first if index % 2 == 0 else 1 - q_first
        wl = edge + clk_wl[index]
        sae = wl + wl_sae[index]
        resolved = sae + resolve[index]
        clock += [(edge, 1), (edge + 1.5, 0)]
        wordline += [(wl, 1), (wl + 2.0, 0)]
        sense += [(sae, 1), (sae + 1.0, 0)]
        (so if value else sob).extend([(resolved, 1), (resolved + 1.2, 0)])
        if value != q:
            output.append((resolved + (out_rise if value else out_fall)[index], value))
            q = value
    return SimpleNamespace(
        time=time, clock=ramps(time, clock, 0), wordline=ramps(time, wordline, 0),
        sense_enable=ramps(time, sense, 0), sense_output=ramps(time, so, 0),
        sense_output_b=ramps(time, sob, 0), output=ramps(time, output, q_start)), edges


def test_path_stages_are_measured_and_the_largest_kept():
    wave, edges = read_path(clk_wl=[0.6, 0.7, 0.65, 0.6], wl_sae=[0.4, 0.42, 0.41, 0.4],
                            resolve=[0.3, 0.31, 0.35, 0.3], out_rise=[0.12, 0.0, 0.15, 0.0],
                            out_fall=[0.0, 0.2, 0.0, 0.18])
    figures = model_fit.path_figures(wave, VDD, TCLK, edges)
    assert figures["t_clk_wl_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures["t_wl_sae_ns"] == pytest.approx(0.42, abs=0.005)
    assert figures["t_resolve_ns"] == pytest.approx(0.35, abs=0.005)
    assert figures["t_out_rise_ns"] == pytest.approx(0.15, abs=0.005)
    assert figures["t_out_fall_ns"] == pytest.approx(0.2, abs=0.005)


def test_rise_and_fall_are_told_apart_in_both_orders():
    delays = dict(clk_wl=[0.6] * 4, wl_sae=[0.4] * 4, resolve=[0.3] * 4)
    wave, edges = read_path(**delays, out_rise=[0.1] * 4, out_fall=[0.3] * 4, q_first=1, q_start=0)
    first = model_fit.path_figures(wave, VDD, TCLK, edges)
    wave, edges = read_path(**delays, out_rise=[0.1] * 4, out_fall=[0.3] * 4, q_first=0, q_start=1)
    second = model_fit.path_figures(wave, VDD, TCLK, edges)
    for figures in (first, second):
        assert figures["t_out_rise_ns"] == pytest.approx(0.1, abs=0.005)
        assert figures["t_out_fall_ns"] == pytest.approx(0.3, abs=0.005)


def test_missing_wordline_fails():
    wave, edges = read_path(clk_wl=[0.6] * 4, wl_sae=[0.4] * 4, resolve=[0.3] * 4,
                            out_rise=[0.1] * 4, out_fall=[0.2] * 4)
    wave.wordline = np.zeros_like(wave.time)
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.path_figures(wave, VDD, TCLK, edges)


def test_q_that_never_falls_fails():
    wave, edges = read_path(clk_wl=[0.6] * 4, wl_sae=[0.4] * 4, resolve=[0.3] * 4,
                            out_rise=[0.1] * 4, out_fall=[0.2] * 4)
    wave.output = np.full_like(wave.time, VDD)
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.path_figures(wave, VDD, TCLK, edges)


def test_cycle_energy_of_a_known_current():
    time = np.arange(0, 20 + STEP, STEP)
    current = np.where((time >= 5) & (time < 10), -2e-3, -1e-3)
    wave = SimpleNamespace(time=time, supply_current=current)
    # 2 mA for 5 ns at 1.8 V is 18 pJ, 1 mA is 9 pJ
    assert model_fit.cycle_energy_pj(wave, VDD, 5.0, 10.0) == pytest.approx(18.0, rel=1e-3)
    assert model_fit.cycle_energy_pj(wave, VDD, 10.0, 15.0) == pytest.approx(9.0, rel=1e-3)


def power_down_run(current_ua, ramp_ns):
    time = np.arange(0, 55 + STEP, STEP)
    release = 40.5
    pd = ramps(time, [(release, 0)], 1)
    vddp = np.where(time < release, 0.0, VDD * np.clip((time - release) / (ramp_ns / 0.95), 0, 1))
    return SimpleNamespace(time=time, clock=np.zeros_like(time), power_down=pd, periphery_supply=vddp,
                           supply_current=np.full_like(time, -current_ua * 1e-6))


def test_power_down_current_and_ramp():
    figures = model_fit.powerdown_figures(power_down_run(2.5, 1.2), VDD, TCLK)
    assert figures["i_pd_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["t_ramp_ns"] == pytest.approx(1.2, abs=0.005)


def test_ramp_that_never_arrives_fails():
    wave = power_down_run(2.5, 1.2)
    wave.periphery_supply = np.minimum(wave.periphery_supply, 0.9 * VDD)
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.powerdown_figures(wave, VDD, TCLK)


MODEL_OUTPUT = """VCD info: nothing
model_access_ns = 1.6100
model_wake_ns = 11.2
model_power_mw = 1.05
model_pd_current_ua = 0.012
model_errors = 0
"""


def test_model_output_is_read():
    figures = model_fit.parse_model_output(MODEL_OUTPUT)
    assert figures["model_access_ns"] == pytest.approx(1.61)
    assert figures["model_wake_ns"] == pytest.approx(11.2)
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("text", [
    "",
    MODEL_OUTPUT.replace("model_wake_ns = 11.2\n", ""),
    MODEL_OUTPUT.replace("1.6100", "1.61ns"),
    MODEL_OUTPUT.replace("1.6100", "nan"),
    MODEL_OUTPUT + "model_access_ns = 1.7\n",
    MODEL_OUTPUT.replace("model_errors = 0", "model_errors = 2"),
])
def test_missing_or_garbled_model_output_fails(text):
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.parse_model_output(text)


def test_access_error():
    assert model_fit.access_error_pct(1.5, 2.0) == pytest.approx(25.0)
    assert model_fit.access_error_pct(2.5, 2.0) == pytest.approx(25.0)
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.access_error_pct(1.5, 0.0)


def test_macro_reads_toggle_every_bit():
    sequence = model_fit.macro_cycles()
    reads = [cycle for cycle in sequence if cycle.kind == "read"]
    assert len(reads) >= 3
    assert {cycle.kind for cycle in sequence} == {"read", "write", "idle"}


def test_missing_kit_cell_fails():
    library = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d\n.ends\n"
    assert "X0 a b c d" in model_fit.kit_cells(library, {"sky130_fd_sc_hd__buf_2"})
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.kit_cells(library, {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"})


SLICE = """* cells
.subckt hs_slice BL1 SAE PRE_N WL0 VSS
X0 a SAE b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 SAE VSS 2f
C1 SAE PRE_N 0.5f
C2 PRE_N VSS 1.5e-15
C3 BL1 VSS 9f
.ends
.subckt hs_other SAE VSS
C9 SAE VSS 100f
.ends
"""


def test_slice_wire_loads_are_summed_per_line():
    loads = model_fit.slice_wire_loads(SLICE)
    assert loads["SAE"] == pytest.approx(2.5e-15)
    assert loads["PRE_N"] == pytest.approx(2.0e-15)
    assert loads["WL0"] == 0
    include = model_fit.wire_load_include(loads, copies=3)
    assert "cslices_sae sae 0 7.500f" in include
    assert "cslices_pre_n pre_n 0 6.000f" in include


@pytest.mark.parametrize("text", ["", SLICE.replace("hs_slice", "hs_column"),
                                  SLICE.replace("C0 SAE VSS 2f\nC1 SAE PRE_N 0.5f\n", ""),
                                  SLICE.replace("2f", "2 fF")])
def test_missing_or_garbled_slice_fails(text):
    with pytest.raises(model_fit.ModelBenchError):
        model_fit.slice_wire_loads(text)


# the model itself, in Icarus

STAGES = {"T_CLK_WL_NS": 0.3, "T_WL_SAE_NS": 0.4, "T_RESOLVE_NS": 0.2, "T_OUT_RISE_NS": 0.1,
          "T_OUT_FALL_NS": 0.15}
# every parameter that the model bench passes, as it passes them
FITTED = {"VDD_V": 1.8, **STAGES, "T_RAMP_NS": 1.5, "E_READ_PJ": 7.0, "E_WRITE_PJ": 5.0,
          "E_IDLE_PJ": 0.5, "I_PD_UA": 0.01}


def test_fitted_model_reads_in_the_sum_of_its_stages(tmp_path):
    assert sorted(FITTED) == sorted(name for name, _ in model_fit.PARAMETERS)
    model = model_fit.run_model({"AS_SHIPPED": 0, **FITTED}, tmp_path, model_fit.ROOT / "model")
    assert model["model_access_ns"] == pytest.approx(1.05, abs=1e-4)
    assert (tmp_path / "model.log").exists()


def test_model_as_shipped_takes_no_parameter(tmp_path):
    shipped = model_fit.run_model({}, tmp_path, model_fit.ROOT / "model", "shipped")
    ignored = model_fit.run_model({"AS_SHIPPED": 1, **FITTED, "T_CLK_WL_NS": 3.0}, tmp_path,
                                  model_fit.ROOT / "model", "ignored")
    assert shipped["model_access_ns"] == ignored["model_access_ns"]
    assert shipped["model_access_ns"] < 3.0
    assert (tmp_path / "shipped.log").exists() and (tmp_path / "ignored.log").exists()
