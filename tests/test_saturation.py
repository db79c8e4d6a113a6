import os
import shutil
from pathlib import Path

import pytest

from viepipe import saturation, spice
from viepipe.saturation import MeasurementError, flatten, margins, read_points, read_subcircuits

SCHEMATIC = """** sch_path: ra.sch
**.subckt ra vdd vss sump sumn otap otan phi1 phi2
Xbias vdd vss vbp vicm bias
Xota vdd vss sumn sump otap otan vbp phi1 ota
Xcmfb vdd vss otap otan cmc phi2 cmfb
XMRP sump phi1 vicm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
**.ends

.subckt bias vdd vss vbp vicm
XM4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM5 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XR1 vicm vss vss rppd w=0.5u l=23u m=1 b=0
.ends

.subckt ota vdd vss inp inn outp outn vbp phi1
XM1 tail vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=14 m=1
XM2 dp inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM12 outp dp vss vss sg13_lv_nmos
+ w=7u l=1u ng=2 m=1
XM16 dp phi1 outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC1 dp outp cap_cmim w=21.6u l=21.6u m=1
.ends

.subckt cmfb vdd vss outp outn cmc phi2
XMC cmn cmc vdd vdd sg13_lv_pmos w=24u l=2u ng=6 m=1
XM1 cmc phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""

# The same circuit as a layout extractor gives it: flat, units split, one dummy and nets such as xota_tail.
EXTRACTED = """* ra, extracted
.subckt ra vdd vss sump sumn otap otan phi1 phi2
X0 vdd vbp vbp vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u
X1 xbias_st vss vdd vdd sg13_lv_pmos w=0.15u l=20u
X2 xota_tail vbp vdd vdd sg13_lv_pmos w=4u l=1u
X3 vdd vbp xota_tail vdd sg13_lv_pmos w=4u l=1u
X4 xota_tail sumn xota_dp xota_tail sg13_lv_pmos w=5u l=0.5u
X5 xota_tail xota_tail xota_tail xota_tail sg13_lv_pmos w=5u l=0.5u
X6 otap xota_dp vss vss sg13_lv_nmos w=3.5u l=1u
X7 xota_dp phi1 otan vss sg13_lv_nmos w=2u l=0.13u
X8 vdd cmc xcmfb_cmn vdd sg13_lv_pmos w=4u l=2u
X9 cmc phi2 otap vss sg13_lv_nmos w=0.5u l=0.13u
X10 sump phi1 vicm vss sg13_lv_nmos w=4u l=0.13u
X11 xota_dp otap cap_cmim l=21.6u w=21.6u
.ends ra
"""


def show(devices):
    """A show listing as ngspice writes it with altshow: {name: (model, vds, vdss)}."""
    lines = []
    for name, (model, vds, vdss) in devices.items():
        lines += [f"{name}:", f"    model              = {model}", f"        vds {vds:21.6g}", f"        vgs {0.7:21.6g}",
                  f"       vdss {vdss:21.6g}", f"       vsat {vds - vdss:21.6g}", f"        ids {1e-5:21.6g}"]
    lines += ["n.x1.xbias.xr1.nr1:", "    model              = x1.xbias.xr1:res_rppd"]
    lines += [f"{' ' * 7}{key} {'?' * 9:>21}" for key in ("vds", "vgs", "vdss", "vsat", "ids")]
    return "\n".join(lines) + "\n"


# schematic run: OTA and CMFB devices at known margins, a bias start-up device and switches deep in triode
SCHEMATIC_POINTS = {
    "n.x1.xbias.xm4.nsg13_lv_pmos": ("x1.xbias.xm4:sg13g2_lv_pmos_psp", 0.5, 0.2),
    "n.x1.xbias.xm5.nsg13_lv_pmos": ("x1.xbias.xm5:sg13g2_lv_pmos_psp", 0.01, 0.2),
    "n.x1.xota.xm1.nsg13_lv_pmos": ("x1.xota.xm1:sg13g2_lv_pmos_psp", 0.30, 0.20),
    "n.x1.xota.xm2.nsg13_lv_pmos": ("x1.xota.xm2:sg13g2_lv_pmos_psp", 0.25, 0.18),
    "n.x1.xota.xm12.nsg13_lv_nmos": ("x1.xota.xm12:sg13g2_lv_nmos_psp", 0.60, 0.17),
    "n.x1.xota.xm16.nsg13_lv_nmos": ("x1.xota.xm16:sg13g2_lv_nmos_psp", 0.0, 0.12),
    "n.x1.xcmfb.xmc.nsg13_lv_pmos": ("x1.xcmfb.xmc:sg13g2_lv_pmos_psp", 0.80, 0.18),
    "n.x1.xcmfb.xm1.nsg13_lv_nmos": ("x1.xcmfb.xm1:sg13g2_lv_nmos_psp", 0.0, 0.12),
    "n.x1.xmrp.nsg13_lv_nmos": ("x1.xmrp:sg13g2_lv_nmos_psp", 0.0, 0.12),
    "n.xs2.xmsnp.nsg13_lv_nmos": ("xs2.xmsnp:sg13g2_lv_nmos_psp", 0.0, 0.12),
}


def extracted_points(tail_units=(0.30, 0.30), pair=0.25):
    points = {f"n.x1.x{index}.nsg13_lv_pmos": (f"x1.x{index}:sg13g2_lv_pmos_psp", vds, vdss) for index, vds, vdss in (
        (0, 0.5, 0.2), (1, 0.01, 0.2), (2, tail_units[0], 0.2), (3, tail_units[1], 0.2), (4, pair, 0.18), (5, 0.0, 0.1), (8, 0.8, 0.18))}
    points |= {f"n.x1.x{index}.nsg13_lv_nmos": (f"x1.x{index}:sg13g2_lv_nmos_psp", vds, vdss) for index, vds, vdss in (
        (6, 0.6, 0.17), (7, 0.0, 0.12), (9, 0.0, 0.12), (10, 0.0, 0.12))}
    return points


def write(path, text):
    path.write_text(text)
    return path


def schematic_devices():
    return flatten(read_subcircuits(SCHEMATIC))


def test_flatten_names_nets_as_an_extracted_cell():
    devices = {device.path: device for device in schematic_devices()}
    assert set(devices) == {"xbias.xm4", "xbias.xm5", "xota.xm1", "xota.xm2", "xota.xm12", "xota.xm16", "xcmfb.xmc", "xcmfb.xm1", "xmrp"}
    tail = devices["xota.xm1"]
    assert (tail.drain, tail.gate, tail.source, tail.bulk, tail.kind) == ("xota_tail", "vbp", "vdd", "vdd", "p")
    # the continuation line and the port mapping into the subcircuit
    assert (devices["xota.xm12"].drain, devices["xota.xm12"].gate) == ("otap", "xota_dp")
    assert devices["xota.xm16"].gate == "phi1"


def test_schematic_run_gives_the_smallest_margin_outside_switches_and_bias(tmp_path):
    found = margins(read_points(write(tmp_path / "show.txt", show(SCHEMATIC_POINTS))), schematic_devices(), schematic_devices())
    assert [margin.path for margin in found] == ["xota.xm2", "xota.xm1", "xota.xm12", "xcmfb.xmc"]
    assert found[0].margin_mv == pytest.approx(70.0, abs=1e-6)
    assert found[1].margin_mv == pytest.approx(100.0, abs=1e-6)


def test_triode_device_gives_a_negative_margin(tmp_path):
    points = SCHEMATIC_POINTS | {"n.x1.xota.xm1.nsg13_lv_pmos": ("x1.xota.xm1:sg13g2_lv_pmos_psp", 0.15, 0.20)}
    found = margins(read_points(write(tmp_path / "show.txt", show(points))), schematic_devices(), schematic_devices())
    assert found[0].path == "xota.xm1"
    assert found[0].margin_mv == pytest.approx(-50.0, abs=1e-6)


@pytest.mark.parametrize("tail_units, expected", [((0.30, 0.26), 60.0), ((0.26, 0.30), 60.0), ((0.22, 0.30), 20.0), ((0.30, 0.22), 20.0)])
def test_extracted_run_takes_the_worst_unit_in_either_order(tmp_path, tail_units, expected):
    run = flatten(read_subcircuits(EXTRACTED))
    points = read_points(write(tmp_path / "show.txt", show(extracted_points(tail_units))))
    found = margins(points, run, schematic_devices())
    tail = next(margin for margin in found if margin.path == "xota.xm1")
    assert tail.margin_mv == pytest.approx(expected, abs=1e-6)
    assert tail.units == 2
    assert found[0].path == ("xota.xm1" if expected < 70 else "xota.xm2")


def test_extracted_pair_below_the_tail(tmp_path):
    run = flatten(read_subcircuits(EXTRACTED))
    found = margins(read_points(write(tmp_path / "show.txt", show(extracted_points(pair=0.19)))), run, schematic_devices())
    assert (found[0].path, found[0].kind) == ("xota.xm2", "p")
    assert found[0].margin_mv == pytest.approx(10.0, abs=1e-6)


def test_unplaced_extracted_device_fails(tmp_path):
    text = EXTRACTED.replace("X6 otap xota_dp vss", "X6 otap net_12_34 vss")
    points = read_points(write(tmp_path / "show.txt", show(extracted_points())))
    with pytest.raises(MeasurementError, match="x6"):
        margins(points, flatten(read_subcircuits(text)), schematic_devices())


def test_missing_device_of_the_schematic_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X8 "))
    points = read_points(write(tmp_path / "show.txt", show(extracted_points())))
    with pytest.raises(MeasurementError, match="xcmfb.xmc"):
        margins(points, flatten(read_subcircuits(text)), schematic_devices())


def test_device_without_operating_point_fails(tmp_path):
    points = dict(SCHEMATIC_POINTS)
    del points["n.x1.xcmfb.xmc.nsg13_lv_pmos"]
    with pytest.raises(MeasurementError, match="xmc"):
        margins(read_points(write(tmp_path / "show.txt", show(points))), schematic_devices(), schematic_devices())


@pytest.mark.parametrize("text", [
    "",
    "        vds                   0.6\n",
    "n.x1.xota.xm1.nsg13_lv_pmos:\n        vds                   abc\n",
    "n.x1.xota.xm1.nsg13_lv_pmos:\n        vds                   nan\n",
    "n.x1.xota.xm1.nsg13_lv_pmos:\n        vds        0.6   0.7\n",
    "n.x1.xbias.xr1.nr1:\n        vds             ?????????\n",
])
def test_garbled_listing_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_points(write(tmp_path / "show.txt", text))


def test_listing_without_a_parameter_or_with_a_wrong_vsat_fails(tmp_path):
    text = show(SCHEMATIC_POINTS)
    lines = text.splitlines()
    tail = lines.index("n.x1.xota.xm1.nsg13_lv_pmos:")
    assert "vdss" in lines[tail + 4] and "vsat" in lines[tail + 5]
    without = "\n".join(lines[:tail + 4] + lines[tail + 5:])
    with pytest.raises(MeasurementError, match="vdss"):
        margins(read_points(write(tmp_path / "a.txt", without)), schematic_devices(), schematic_devices())
    wrong = "\n".join(lines[:tail + 5] + ["       vsat                   0.2"] + lines[tail + 6:])
    with pytest.raises(MeasurementError, match="vsat"):
        margins(read_points(write(tmp_path / "b.txt", wrong)), schematic_devices(), schematic_devices())


def test_main_prints_figure_and_device(tmp_path, capsys):
    write(tmp_path / saturation.FILE_NAME, show(extracted_points((0.30, 0.22))))
    netlist = write(tmp_path / "cells.spice", EXTRACTED)
    schematic = write(tmp_path / "ra.spice", SCHEMATIC)
    assert saturation.main(["--schematic", str(schematic), "--netlist", str(netlist), str(tmp_path / saturation.FILE_NAME)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "margin_mv = 20.00"
    assert out[-2] == "# smallest margin: xota.xm1 20.0 mV"
    assert all(line.startswith("#") for line in out[:-1])
    assert len(out) == 6


def test_main_fails_without_figures_on_missing_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", EXTRACTED)))
    schematic = write(tmp_path / "ra.spice", SCHEMATIC)
    assert saturation.main(["--schematic", str(schematic)]) != 0
    write(tmp_path / saturation.FILE_NAME, show(extracted_points()))
    assert saturation.main(["--schematic", str(tmp_path / "none.spice")]) != 0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert saturation.main(["--schematic", str(schematic)]) != 0
    assert capsys.readouterr().out == ""


LONE = """* lone devices
.lib {kit}/cornerMOSlv.lib mos_tt
vg g 0 0.8
vd1 d1 0 0.6
xm1 d1 g 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vd2 d2 0 0.1
xm2 d2 g 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vgp 0 gp 0.8
vd3 0 d3 0.6
xm3 d3 gp 0 0 sg13_lv_pmos w=4u l=1u ng=1 m=1
vd4 0 d4 0.1
xm4 d4 gp 0 0 sg13_lv_pmos w=4u l=1u ng=1 m=1
.control
op
set altshow
show n : vds vgs vth vdss vsat ids > show.txt
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"), reason="no ngspice or kit")
def test_psp_gives_vdsat_of_a_lone_device(tmp_path):
    # strong inversion at Vgs - Vth of about 0.55 V: Vdsat lies between (Vgs - Vth)/2 and Vgs - Vth, and
    # the devices at 0.1 V are in triode
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    spice.run(LONE.format(kit=kit), tmp_path, "lone", minutes=1)
    points = read_points(tmp_path / "show.txt")
    for kind in ("nmos", "pmos"):
        saturated, triode = points[f"n.xm{1 if kind == 'nmos' else 3}.nsg13_lv_{kind}"], points[f"n.xm{2 if kind == 'nmos' else 4}.nsg13_lv_{kind}"]
        overdrive = saturated["vgs"] - saturated["vth"]
        assert 0.3 < overdrive < 0.7
        assert 0.5 * overdrive < saturated["vdss"] < overdrive
        assert saturated["vds"] == pytest.approx(0.6, abs=1e-6)
        assert saturated["vsat"] == pytest.approx(0.6 - saturated["vdss"], abs=1e-5)
        assert triode["vds"] == pytest.approx(0.1, abs=1e-6)
        assert triode["vsat"] < -0.1
