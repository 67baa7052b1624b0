# ============================================================================
# test_referral.py   OUT referrals, swings and wiring worth
# ============================================================================
import math

import pytest

from deskew_ring import budget, referral
from deskew_ring.budget import Budget, Term
from deskew_ring.referral import Limit, ReferralError, Result, Swing, Worth

VDD = 1.2
VTHN = 0.45

# The stand-in's master samples while CLK is high and its slave while CLK is
# low, so Q takes the input at the falling edge, with Q = 1 above the offset.
STAND_IN = """* comparator stand-in for dr_csl_saff
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
.model clocked sw(vt={vdd/2} vh=0 ron=10 roff=1e12)
Bcmp  C   VSS  v = v(VDD) * (0.5 + 0.5 * tanh((v(D) - v(DB) - OFFSET) / 1e-7))
Sm    C   M    CLK  VSS  clocked
Cm    M   VSS  10f
Bmb   MB  VSS  v = v(M)
Bn    N   VSS  v = v(VDD) - v(CLK)
Ss    MB  S    N    VSS  clocked
Cs    S   VSS  10f
Bq    Q   VSS  v = v(S)
Bqb   QB  VSS  v = v(VDD) - v(S)
.ends dr_csl_saff
"""


# ---------------------------------------------------------------- hand ------
def plan(vthn=0.45, vpre=0.25, gm_in=1e-3, current=100e-6, rise=40e-12, corner="tt"):
    gain = gm_in * (vthn - vpre) / current
    terms = [Term("MN1/MN2", 3.0, 0.01, 0.01, 50.0, -1 / gain, 1.0, 0.1, 0.1)]
    return Budget(corner, vthn, vpre, gm_in, current, rise, gain, terms)


def test_hand_on_known_numbers():
    known = plan()

    # G = 1 mS * 0.2 V / 100 uA = 2, C_out = 100 uA * 40 ps / 0.2 V = 20 fF
    assert known.integration == pytest.approx(2.0)
    assert referral.node_capacitance(known) == pytest.approx(20e-15)
    # 1 fC on 20 fF is 50 mV at the node, 25 mV at the input
    assert referral.charge_hand(known) == pytest.approx(25.0)
    assert referral.capacitor_hand(known) == pytest.approx(5.0)
    assert referral.delvto_hand(known) == pytest.approx(-0.5)


@pytest.mark.parametrize("changes", [{}, {"vpre": 0.1}, {"rise": 55e-12, "current": 80e-6}])
def test_capacitor_hand_is_the_budget_referral(changes):
    known = plan(**changes)

    assert referral.capacitor_hand(known) == pytest.approx(budget.capacitor_referral(known))


def test_charge_hand_is_charge_over_gm_and_rise():
    known = plan(vpre=0.15, current=120e-6, rise=50e-12)

    assert referral.charge_hand(known) == pytest.approx(1e-15 / (1e-3 * 50e-12) * 1e3)


def test_delvto_hand_needs_the_core_term():
    known = plan()
    bare = Budget("tt", known.vthn, known.vpre, known.gm_in, known.current, known.rise, known.integration, [])

    with pytest.raises(ReferralError, match="MN1/MN2"):
        referral.delvto_hand(bare)


# ---------------------------------------------------------------- parsing ---
def output(**changes):
    figures = {"span_mv": "1.0e+02", "step_mv": "1.2207e-02", "margin_v": "1.1e-03", "rise_mv": "5.5e+00",
               "fall_mv": "5.3e+00", "search_mv": "5.4e+00", "hysteresis_mv": "2.0e-01"}
    figures.update(changes)
    return "Circuit: * csl_offset\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()
                                               if value is not None)


def test_search_figures_read():
    found = referral.read_search(output())

    assert found["search_mv"] == pytest.approx(5.4)
    assert found["hysteresis_mv"] == pytest.approx(0.2)


@pytest.mark.parametrize("changes", [
    {"search_mv": None},
    {"rise_mv": None},
    {"search_mv": "5.4.1"},
    {"search_mv": "nan"},
    {"search_mv": "5.6"},
    {"step_mv": "0.2"},
    {"rise_mv": "101", "fall_mv": "100.8", "search_mv": "100.9"},
])
def test_bad_search_output_fails(changes):
    with pytest.raises(ReferralError):
        referral.read_search(output(**changes))


def test_no_output_fails():
    with pytest.raises(ReferralError):
        referral.read_search("")


@pytest.mark.parametrize("value, ok", [(0.010, True), (0.0101, False), (0.0099, False)])
def test_shift_must_be_applied(value, ok):
    text = output() + f"shifted_delvto = {value}\n"
    if ok:
        assert referral.read_search(text, shift=0.010)["shifted_delvto"] == value
    else:
        with pytest.raises(ReferralError, match="delvto"):
            referral.read_search(text, shift=0.010)


def test_shift_missing_fails():
    with pytest.raises(ReferralError, match="shifted_delvto"):
        referral.read_search(output(), shift=0.010)


@pytest.mark.parametrize("charge, lag, ok", [
    (0.4, 0.0, True),
    (0.4039, 0.99, True),
    (0.3961, -0.99, True),
    (0.4041, 0.0, False),
    (0.3959, 0.0, False),
    (-0.4, 0.0, False),
    (0.4, 1.01, False),
    (0.4, -1.01, False),
])
def test_charge_must_be_delivered_on_the_edge(charge, lag, ok):
    text = output() + f"charge_fc = {charge}\ncharge_lag_ps = {lag}\n"
    if ok:
        assert referral.read_search(text, charge=0.4)["charge_fc"] == charge
    else:
        with pytest.raises(ReferralError, match="pulse"):
            referral.read_search(text, charge=0.4)


# ---------------------------------------------------------------- copies ----
def test_charge_source_is_centred_on_the_edge():
    line = referral.charge_source(0.4)

    assert line.startswith("Icharge OUT VSS pulse(0 {0.4f / (edge - 1p)} {start - edge / 2} 1p 1p")
    assert line.endswith("{edge - 2p} {period})")
    assert "{start - edge / 2 + 40p}" in referral.charge_source(0.4, 40)


def test_copy_places_lines_inside_the_cell(tmp_path):
    path = referral.copy_with_lines(tmp_path / "copy", ["Cextra QN VSS 1f"], budget.SCHEMATIC)
    lines = path.read_text().splitlines()

    assert lines[-2:] == ["Cextra QN VSS 1f", ".ends dr_csl_saff"]
    assert path.read_text().replace("Cextra QN VSS 1f\n", "") == budget.SCHEMATIC.read_text()


def test_copy_needs_one_ends(tmp_path):
    cell = tmp_path / "two.spice"
    cell.write_text(".subckt a x\n.ends a\n.subckt b x\n.ends b\n")
    with pytest.raises(ReferralError, match=".ends"):
        referral.copy_with_lines(tmp_path / "copy", ["C1 x 0 1f"], cell)


def test_prepared_bench_includes_by_absolute_path(tmp_path):
    bench = referral.prepare(tmp_path)
    includes = [line.split()[1] for line in bench.read_text().splitlines() if line.lower().startswith(".include")]

    assert includes and all(path.startswith("/") for path in includes)


def test_prepared_bench_needs_its_includes(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n.include nofile.sp\n.end\n")
    with pytest.raises(ReferralError, match="nofile.sp"):
        referral.prepare(tmp_path / "out", source)


def test_swing_deck_needs_one_control_block(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ReferralError, match="control"):
        referral.netlist_part(source)


# ---------------------------------------------------------------- referrals --
def result(name, rise, fall, corner="tt"):
    figures = {"rise_mv": rise, "fall_mv": fall, "search_mv": (rise + fall) / 2}
    return Result(name, corner, figures, 1.0)


def test_per_unit_by_threshold():
    results = [result("nominal", 0.1, -0.1), result("OUT capacitor", 6.9, 6.5)]

    assert referral.per_unit(results, "tt", "OUT capacitor", 1.0) == pytest.approx(6.7)
    assert referral.per_unit(results, "tt", "OUT capacitor", 1.0, held=0) == pytest.approx(6.8)
    assert referral.per_unit(results, "tt", "OUT capacitor", 2.0, held=1) == pytest.approx(3.3)


@pytest.mark.parametrize("name", ["nominal", "OUT capacitor"])
def test_per_unit_needs_both_runs(name):
    results = [result(name, 0.1, -0.1)]
    with pytest.raises(ReferralError, match="no"):
        referral.per_unit(results, "tt", "OUT capacitor", 1.0)


def charge_rows(primary, checks):
    rows = [referral.Referral("tt", referral.charge_name(referral.CHARGE), referral.CHARGE, "fC", 30.0, primary)]
    rows += [referral.Referral("tt", referral.charge_name(step), step, "fC", 30.0, value)
             for step, value in zip(referral.CHECKS, checks)]
    return rows


@pytest.mark.parametrize("checks, ok", [
    ((14.0, 14.0), True),
    ((15.39, 12.61), True),
    ((15.41, 14.0), False),
    ((14.0, 12.59), False),
    ((-14.0, 14.0), False),
])
def test_charge_linearity(checks, ok):
    rows = charge_rows(14.0, checks)
    if ok:
        assert set(referral.linearity(rows, "tt")) == set(referral.CHECKS)
    else:
        with pytest.raises(ReferralError, match="%"):
            referral.linearity(rows, "tt")


def test_linearity_needs_every_charge():
    with pytest.raises(ReferralError, match="no referral"):
        referral.linearity(charge_rows(14.0, (14.0,)), "tt")


# ---------------------------------------------------------------- weights ---
POINTS = [(0.0, 10.0), (20e-12, 12.0), (60e-12, 4.0)]


@pytest.mark.parametrize("moment, value", [
    (-10e-12, 10.0),
    (0.0, 10.0),
    (10e-12, 11.0),
    (40e-12, 8.0),
    (60e-12, 4.0),
    (110e-12, 2.0),
    (160e-12, 0.0),
    (300e-12, 0.0),
])
def test_weight_between_points(moment, value):
    assert referral.weight(POINTS, moment, fade=160e-12) == pytest.approx(value)


@pytest.mark.parametrize("points, fade", [([], 160e-12), (POINTS, 60e-12), (POINTS, 50e-12)])
def test_weight_needs_points_before_the_rise(points, fade):
    with pytest.raises(ReferralError):
        referral.weight(points, 10e-12, fade)


# ---------------------------------------------------------------- swings ----
def clock(moment):
    """The bench's CLK: falls at 0.25 and 0.75 ns, rises at 0.5 and 1.0 ns."""
    points = [(0, VDD), (0.24e-9, VDD), (0.26e-9, 0), (0.49e-9, 0), (0.51e-9, VDD), (0.74e-9, VDD),
              (0.76e-9, 0), (0.99e-9, 0), (1.01e-9, VDD), (1.24e-9, VDD)]
    return ramp(points, moment)


def ramp(points, moment):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= moment <= stop:
            return low + (high - low) * (moment - start) / (stop - start)
    return points[-1][1]


def waves(x_step=0.3, common_top=0.6):
    """1 ps samples: the outputs rise to common_top from 0.75 to 0.85 ns, X by x_step from 0.75 to 0.79 ns."""
    times = [index * 1e-12 for index in range(1241)]
    columns = {"time": times, "clk": [clock(moment) for moment in times]}
    rise = [(0, 0.2), (0.75e-9, 0.2), (0.85e-9, common_top), (1.24e-9, common_top)]
    columns["out"] = [ramp(rise, moment) for moment in times]
    columns["outb"] = list(columns["out"])
    columns["x"] = [ramp([(0, 0.1), (0.75e-9, 0.1), (0.79e-9, 0.1 + x_step), (1.24e-9, 0.1 + x_step)], moment)
                    for moment in times]
    for net in referral.SWING_NETS:
        columns.setdefault(net, [0.5] * len(times))
    return columns


def test_swing_window_and_steps():
    swing = referral.swings(waves(), VTHN, held=1)

    assert swing.held == 1
    assert swing.edge == pytest.approx(0.75e-9)
    # common mode from 0.2 V at 4 V/ns reaches 0.45 V 62.5 ps after 0.75 ns
    assert swing.decision == pytest.approx(62.5e-12, abs=1e-15)
    assert swing.fade == pytest.approx(0.24e-9)
    assert swing.times[0] == pytest.approx(-10e-12)
    assert swing.step("x") == pytest.approx(0.3)
    assert swing.step("x", 20e-12) == pytest.approx(0.15)
    assert swing.step("clk") == pytest.approx(-VDD)
    assert swing.step("tail") == 0


def test_coupling_shift_is_weighted_charge():
    swing = referral.swings(waves(), VTHN)

    # X rises 0.3 V while the weight is flat at 10 mV/fC, and CLK falls 1.2 V at the edge
    flat = [(0.0, 10.0), (200e-12, 10.0)]
    assert referral.coupling_shift(swing, "x", flat) == pytest.approx(-3.0)
    assert referral.coupling_shift(swing, "clk", flat) == pytest.approx(12.0)
    # weight falling from 10 to 0 over the 40 ps of X's ramp halves its effect
    falling = [(0.0, 10.0), (40e-12, 0.0), (100e-12, 0.0)]
    assert referral.coupling_shift(swing, "x", falling) == pytest.approx(-1.5, rel=1e-3)


def test_swing_needs_the_outputs_at_vthn():
    with pytest.raises(ReferralError, match="Vthn"):
        referral.swings(waves(common_top=0.44), VTHN)


def test_swing_needs_the_second_falling_edge():
    columns = waves()
    columns["clk"] = [VDD if moment < 0.5e-9 else clock(moment - 0.5e-9) for moment in columns["time"]]
    with pytest.raises(ReferralError, match="falling edge"):
        referral.swings(columns, VTHN)


def test_swing_needs_every_net():
    columns = waves()
    del columns["qbn"]
    with pytest.raises(ReferralError, match="qbn"):
        referral.swings(columns, VTHN)


def write_waves(path, columns, names=None):
    names = names or list(columns)
    heads = ["time"] + [f"v(xdut.{name})" for name in names[1:]]
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(heads) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_waves_read_back(tmp_path):
    columns = waves()
    found = referral.read_waves(write_waves(tmp_path / "swing0.dat", columns))

    assert set(found) == set(columns)
    assert found["x"][800] == pytest.approx(columns["x"][800])


@pytest.mark.parametrize("damage", ["word", "short", "duplicate", "heading", "time", "empty"])
def test_garbled_waves_fail(tmp_path, damage):
    path = write_waves(tmp_path / "swing0.dat", waves())
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[300] = lines[300].replace(lines[300].split()[2], "high")
    elif damage == "short":
        lines[300] = " ".join(lines[300].split()[:-1])
    elif damage == "duplicate":
        lines[0] = lines[0].replace("v(xdut.x)", "v(xdut.clk)")
    elif damage == "heading":
        lines[0] = lines[0].replace("v(xdut.x)", "i(vdd)")
    elif damage == "time":
        lines[300], lines[301] = lines[301], lines[300]
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReferralError):
        referral.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(ReferralError, match="not found"):
        referral.read_waves(tmp_path / "swing0.dat")


# ---------------------------------------------------------------- wiring ----
def test_every_wiring_row_has_a_referral():
    limits = {limit.name: limit for limit in referral.wiring_limits()}

    assert limits["csl_wiring_out_apart"].kind == "out"
    assert limits["csl_wiring_clk_apart"].nets == ("clk",)
    assert limits["csl_wiring_d_pair"].nets == ("d", "db")
    assert limits["csl_wiring_qbn_out"].nets == ("qbn",)
    assert limits["csl_wiring_qn_apart"].kind == "qn"
    assert "csl_wiring_out" not in limits and "csl_wiring_all" not in limits


def config(tmp_path, rows):
    path = tmp_path / "saff.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmax = {limit}\nunit = "fF"\n\n'
                            for name, figure, limit in rows))
    return path


@pytest.mark.parametrize("rows, match", [
    ([("csl_wiring_zz_apart", "wiring.zz_apart_ff", 0.05)], "no referral"),
    ([("csl_wiring_tail_apart", "wiring.tail_apart_ff", '"0.05"')], "not a wiring limit"),
    ([("csl_wiring_tail_apart", "csl_offset.tail_apart_ff", 0.05)], "not a wiring limit"),
    ([("csl_wiring_out", "wiring.out_ff", 10)], "no wiring limit rows"),
])
def test_bad_wiring_rows_fail(tmp_path, rows, match):
    with pytest.raises(ReferralError, match=match):
        referral.wiring_limits(config(tmp_path, rows), tmp_path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(ReferralError, match="not found"):
        referral.wiring_limits(tmp_path / "saff.toml", tmp_path)


def swing_of(held, steps):
    """A swing whose nets step at the edge by steps (V)."""
    times = (-10e-12, 10e-12, 100e-12)
    nets = {net: (0.0, steps.get(net, 0.0), steps.get(net, 0.0)) for net in referral.SWING_NETS}
    return Swing(held, 0.75e-9, 50e-12, 240e-12, times, nets)


FLAT = {0: [(0.0, 10.0), (200e-12, 10.0)], 1: [(0.0, 10.0), (200e-12, 10.0)]}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_shift_in_both_orders(order):
    found = [swing_of(0, {"qn": 0.035, "qbn": 0.232}), swing_of(1, {"qn": 0.232 + 0.001, "qbn": 0.035})][::order]

    net, held, per_ff = referral.largest_shift(found, ("qn", "qbn")[::order], FLAT)
    assert (net, held) == ("qn", 1)
    assert per_ff == pytest.approx(2.33)


def limit(name, value, kind="coupling", nets=("x",)):
    return Limit(name, f"{nets[0]}_apart_ff", value, kind, nets)


@pytest.mark.parametrize("step, flagged", [(0.5 / 0.05 / 10 + 1e-4, True), (0.5 / 0.05 / 10 - 1e-4, False)])
def test_worth_just_past_half_a_millivolt(step, flagged):
    found = [swing_of(0, {"x": step}), swing_of(1, {"x": step})]
    item = referral.worth(limit("csl_wiring_x_apart", 0.05), "tt", [], found, FLAT)

    assert item.worth == pytest.approx(0.05 * 10 * step)
    assert bool(referral.tighter([item])) == flagged
    assert item.half_limit == pytest.approx(0.5 / (10 * step))


@pytest.mark.parametrize("order", [1, -1])
def test_tighter_limit_from_the_worse_corner(order):
    row = limit("csl_wiring_clk_apart", 0.05, nets=("clk",))
    items = [Worth(row, "tt", "clk", 0, 16.4, 0.82), Worth(row, "ss", "clk", 0, 18.3, 0.915)][::order]

    assert referral.tighter(items) == [("csl_wiring_clk_apart", pytest.approx(0.5 / 18.3))]


def test_load_rows_use_the_capacitor_referrals():
    rows = [referral.Referral("tt", "OUT capacitor", 1.0, "fF", 10.0, 6.7),
            referral.Referral("tt", "QN capacitor", 1.0, "fF", math.nan, -0.01)]

    out = referral.worth(limit("csl_wiring_out_apart", 0.07, "out", ("out",)), "tt", rows, [], FLAT)
    latch = referral.worth(limit("csl_wiring_qn_apart", 0.3, "qn", ("qn",)), "tt", rows, [], FLAT)
    assert out.worth == pytest.approx(0.469)
    assert latch.worth == pytest.approx(0.003)


def test_zero_swing_is_worth_nothing():
    found = [swing_of(0, {}), swing_of(1, {})]
    item = referral.worth(limit("csl_wiring_d_pair", 0.05, nets=("d", "db")), "tt", [], found, FLAT)

    assert item.worth == 0 and math.isinf(item.half_limit) and referral.tighter([item]) == []


# ---------------------------------------------------------------- checks ----
@pytest.mark.parametrize("simulated, ok", [(5.0, True), (5.0 + 0.2 * 8 - 1e-3, True), (5.0 + 0.2 * 8 + 1e-3, False),
                                           (5.0 - 0.2 * 8 - 1e-3, False)])
def test_coupling_check_tolerance(simulated, ok):
    check = referral.Coupling("tt", "x", 0.5, 0, 6.5, -1.5, simulated)

    assert check.predicted == pytest.approx(5.0)
    assert check.agrees == ok


# ---------------------------------------------------------------- runs ------
def stand_in(folder, offset_mv, stuck=False):
    text = STAND_IN.replace("OFFSET", f"{offset_mv:g}m")
    if stuck:
        text = text.replace("Bq    Q   VSS  v = v(S)", "Bq    Q   VSS  v = v(VDD)")
        text = text.replace("Bqb   QB  VSS  v = v(VDD) - v(S)", "Bqb   QB  VSS  v = 0")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.spice"
    path.write_text(text)
    return path


def test_stand_in_offset_found(tmp_path):
    bench = referral.prepare(tmp_path / "bench")
    job = referral.Job("nominal", "tt", tmp_path / "run", (stand_in(tmp_path, 7.3),))

    found = referral.search(job, bench)
    assert found.offset == pytest.approx(7.3, abs=0.05)


def test_run_without_search_fails(tmp_path):
    bench = referral.prepare(tmp_path / "bench")
    job = referral.Job("nominal", "tt", tmp_path / "run", (stand_in(tmp_path, 7.3, stuck=True),))

    results, failures = referral.run_all([job], bench)
    assert results == []
    assert len(failures) == 1 and failures[0].startswith("nominal at tt:")


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def stuck_jobs(corner, out, schematic, sizes):
        return [referral.Job("nominal", corner, out / corner / "nominal", (stand_in(out, 7.3, stuck=True),))]

    monkeypatch.setattr(referral, "corner_budget", lambda corner, *rest: plan(corner=corner))
    monkeypatch.setattr(referral, "jobs_for", stuck_jobs)
    assert referral.main(["--corners", "tt", "--out", str(tmp_path)]) == 1
    assert "referral: nominal at tt:" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert referral.main(["--corners", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
