import math

import pytest

from oxsigma import cells, decks, kit as kitmod, mismatch, ngspice

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# the kit's delvto expression for inv_1's devices, written out in this test as a hand calculation (w and l in um, mult 1)
HAND = {
    NFET: ({"w": "650000u", "l": "150000u"}, 0.0,
           3.356e-3 / math.sqrt(0.15 * 0.65) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.65 + 0.965)
           * (0.001 * 56 / (0.65 * 0.15) + 0.999)),
    PFET: ({"w": "1e+06u", "l": "150000u"}, -0.0025 / 0.15 + 4e-4 / (0.15 * 1.0), 5.5e-3 / math.sqrt(0.15 * 1.0)),
}


def inverter_devices(kit):
    _, _, devices = cells.parse_subckt(kitmod.cell_subckt(kit, "inv_1"))
    return [(device.model, device.params) for device in devices]


def small_kit(folder, delvto):
    (folder / "devices.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
        ".param l = 1 w = 1\n"
        "+ swx_vth = {sw_mm_vth0*mismatch_factor*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
        "* + delvto = {0}\n"
        f"+ delvto = {{{delvto}}}\n"
        ".ends\n")
    models = folder / "nokit.lib.spice"
    models.write_text("* small kit\n.lib nokit\n.param mismatch_factor=1\n.include devices.spice\n"
                      ".param\n+ sw_mm_vth0 = 4e-03 ; per sqrt(um2)\n.endl nokit\n")
    return models


@pytest.mark.parametrize("model", [NFET, PFET])
def test_the_kit_expression_gives_the_hand_calculated_shift(kit, model):
    params, nominal, sigma = HAND[model]
    shift = mismatch.device_shift(kit.models, "tt_mm", model, params)
    assert shift.sigma == pytest.approx(sigma, rel=1e-12)
    assert shift.nominal == pytest.approx(nominal, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("index", [0, 1], ids=["nfet", "pfet"])
def test_a_calibration_draw_of_inv_1_devices_agrees_with_the_kit_expression(kit, needs_ngspice, tmp_path, index):
    model, params = inverter_devices(kit)[index]
    shift = mismatch.device_shift(kit.models, "tt_mm", model, params)
    # each device gets its own seeds, so the two checks do not share their normal draws
    first_seed = mismatch.CALIBRATION_SEED + index * mismatch.CALIBRATION_COUNT // decks.MAX_DEVICES
    drawn = mismatch.calibrate(kit.models, "tt_mm", model, params, first_seed=first_seed, folder=tmp_path)
    assert drawn.count == mismatch.CALIBRATION_COUNT
    mismatch.check_calibration(shift.sigma, drawn.std)


@pytest.mark.parametrize("ratio", [1.0151, 0.9849])
def test_a_draw_just_past_the_bound_fails(ratio):
    with pytest.raises(mismatch.MismatchError, match="beyond 1.5%"):
        mismatch.check_calibration(0.03, 0.03 * ratio)


@pytest.mark.parametrize("ratio", [1.0149, 0.9851])
def test_a_draw_just_inside_the_bound_passes(ratio):
    assert mismatch.check_calibration(0.03, 0.03 * ratio) == pytest.approx(ratio - 1)


def test_a_small_kit_gives_its_own_sigma_with_mult_from_the_instance(tmp_path):
    models = small_kit(tmp_path, "swx_vth*2")
    shift = mismatch.device_shift(models, "nokit", NFET, {"W": "500000u", "l": "0.5", "mult": "4"})
    assert shift.sigma == pytest.approx(2 * 4e-3 / math.sqrt(0.5 * 0.5 * 4), rel=1e-12)


def test_an_unknown_model_or_section_fails(kit):
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.device_shift(kit.models, "tt_mm", "nokit", {})
    with pytest.raises(mismatch.MismatchError, match="no section 'nokit'"):
        mismatch.device_shift(kit.models, "nokit", NFET, HAND[NFET][0])


def test_a_delvto_that_needs_an_undefined_parameter_fails(tmp_path):
    models = small_kit(tmp_path, "swx_vth*undefined_factor")
    with pytest.raises(mismatch.MismatchError, match="'undefined_factor' is not defined"):
        mismatch.device_shift(models, "nokit", NFET, {})


def test_two_draws_that_both_move_delvto_fail(tmp_path):
    models = small_kit(tmp_path, "swx_vth+0.002*agauss(0,1.0,1)")
    with pytest.raises(mismatch.MismatchError, match="2 random draws move delvto"):
        mismatch.device_shift(models, "nokit", NFET, {})


@pytest.mark.parametrize("value", ["nan", "garbled", None])
def test_a_garbled_or_missing_probe_fails(value):
    lines = [f"@{mismatch.probe_name(i, NFET)} = 1.5e-02" for i in range(3)]
    if value is None:
        del lines[1]
    else:
        lines[1] = f"@{mismatch.probe_name(1, NFET)} = {value}"
    probes = ngspice.parse_output("\n".join(lines)).probes
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_shifts(probes, NFET, 3)
