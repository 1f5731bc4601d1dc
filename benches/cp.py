"""Charge pump currents, matching, trim, Icp times the filter's R, replica and hold driver at the taps, the off state and the start from it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import measure, spice, taps, waves
from asaro.pump import match_pct, resistance, worst

LEVELS = (0.5, 0.9, 1.3)
CODES = (0, 1, 2, 3)
NOMINAL_CODE = 1
HOLD_BAND = 0.010
ENABLE_AT = 20e-9
INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def name(direction, code, level):
    return f"{direction}_c{code}_{round(level * 10):02d}"


def replica(vdd):
    """Replica minus vctrl in volts with the pump idle, by (code, level)."""
    control = []
    cases = [(code, level) for level in LEVELS for code in CODES]
    for code, level in cases:
        key = name("rep", code, level)
        control += [f"alter vtrim0 dc={(code & 1) * vdd}", f"alter vtrim1 dc={(code >> 1) * vdd}", f"alter vctrl dc={level}",
                    "op", f"let {key} = v(xcp.vrep) - v(vctrl)", f"print {key}"]

    log = spice.run("cp_replica", spice.deck("cp_replica", "benches/cp.sp", includes=INCLUDES, control=control))
    found = spice.values(log)
    result = {}
    for code, level in cases:
        key = name("rep", code, level)
        if key not in found:
            raise spice.SimulationError(f"cp_replica printed no {key}")
        result[code, level] = found[key]
    return result


def hold_taps(vdd):
    """vctrl settled by the hold driver at each tap, the tap it follows, and the off state, from operating points."""
    selects = {"low": (vdd, 0), "mid": (0, 0), "high": (0, vdd)}
    control = []
    for tap, (low, high) in selects.items():
        control += [f"alter vsel_lo dc={low}", f"alter vsel_hi dc={high}", "op",
                    f"let held_{tap} = v(vctrl)", f"let tap_{tap} = v(xcp.vtap)", f"print held_{tap} tap_{tap}"]
    control += ["alter ven dc=0", "op", "let off_supply = -i(vdd)", "let off_vctrl = v(vctrl)", "print off_supply off_vctrl"]

    log = spice.run("cp_taps", spice.deck("cp_taps", "benches/cp_hold.sp", includes=INCLUDES, control=control))
    found = spice.values(log)
    keys = [f"{kind}_{tap}" for tap in selects for kind in ("held", "tap")] + ["off_supply", "off_vctrl"]
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimulationError(f"cp_taps printed no {', '.join(missing)}")
    return found


def currents(vdd):
    """Up and down current magnitudes in amperes, by (direction, code, level)."""
    control = []
    cases = [(code, level) for level in LEVELS for code in (NOMINAL_CODE,)]
    cases += [(code, 0.9) for code in CODES if code != NOMINAL_CODE]
    for code, level in cases:
        control += [f"alter vtrim0 dc={(code & 1) * vdd}", f"alter vtrim1 dc={(code >> 1) * vdd}", f"alter vctrl dc={level}"]

        # Current into vctrl enters the source at its positive node
        control += [f"alter vup dc={vdd}", "alter vupb dc=0", "op", f"let {name('up', code, level)} = i(vctrl)", f"print {name('up', code, level)}"]
        control += ["alter vup dc=0", f"alter vupb dc={vdd}"]
        control += [f"alter vdn dc={vdd}", "alter vdnb dc=0", "op", f"let {name('dn', code, level)} = -i(vctrl)", f"print {name('dn', code, level)}"]
        control += ["alter vdn dc=0", f"alter vdnb dc={vdd}"]

    log = spice.run("cp_currents", spice.deck("cp_currents", "benches/cp.sp", includes=INCLUDES, control=control))
    found = spice.values(log)
    result = {}
    for code, level in cases:
        for direction in ("up", "dn"):
            key = name(direction, code, level)
            if key not in found:
                raise spice.SimulationError(f"cp_currents printed no {key}")
            result[direction, code, level] = found[key]
    return result


def filter_resistance():
    control = ["ac lin 1 100meg 100meg", "let y_real = real(-i(vac))", "let y_imag = imag(-i(vac))", "print y_real y_imag"]
    log = spice.run("cp_filter", spice.deck("cp_filter", "benches/cp_filter.sp", control=control))
    found = spice.values(log)
    if "y_real" in found and "y_imag" in found:
        return resistance(complex(found["y_real"], found["y_imag"]))
    raise spice.SimulationError("cp_filter printed no admittance")


def hold_settle(vdd, start):
    tap = taps.volts("mid", vdd)
    run = f"cp_hold_{'low' if start == 0 else 'high'}"
    control = ["tran 0.5n 600n", "set wr_singlescale", "set wr_vecnames", f"wrdata {run}.txt v(vctrl)"]
    spice.run(run, spice.deck(run, "benches/cp_hold.sp", {"start": start}, INCLUDES, control))
    table = waves.read(spice.folder() / f"{run}.txt")
    return measure.settling(table["time"], table["v(vctrl)"], tap, HOLD_BAND, 0.0)


def enable_settle(vdd, final):
    """Time from en rising until vctrl stays within the band of final, with hold high on the high tap."""
    control = ["tran 0.5n 2u", "set wr_singlescale", "set wr_vecnames", "wrdata cp_enable.txt v(vctrl)"]
    spice.run("cp_enable", spice.deck("cp_enable", "benches/cp_enable.sp", {"ton": ENABLE_AT}, INCLUDES, control))
    table = waves.read(spice.folder() / "cp_enable.txt")
    return measure.settling(table["time"], table["v(vctrl)"], final, HOLD_BAND, ENABLE_AT) - ENABLE_AT


def main():
    vdd = spice.corner()["vdd"]
    found = currents(vdd)
    r_filter = filter_resistance()

    up = [found["up", NOMINAL_CODE, level] for level in LEVELS]
    down = [found["dn", NOMINAL_CODE, level] for level in LEVELS]
    for level, i_up, i_down in zip(LEVELS, up, down):
        print(f"vctrl {level} V: up {i_up * 1e6:.3f} uA, down {i_down * 1e6:.3f} uA")
    icp = found["up", NOMINAL_CODE, 0.9]
    by_code = {code: found["up", code, 0.9] for code in CODES}
    for code in CODES:
        print(f"trim code {code}: up {by_code[code] * 1e6:.3f} uA, down {found['dn', code, 0.9] * 1e6:.3f} uA")
    settle = max(hold_settle(vdd, 0.0), hold_settle(vdd, vdd))
    errors = replica(vdd)
    held = hold_taps(vdd)
    enable = enable_settle(vdd, held["held_high"])

    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"r_filter_kohm = {r_filter / 1e3:.4f}")
    print(f"icp_r_v = {icp * r_filter:.4f}")
    print(f"match_pct = {match_pct(up, down):.3f}")
    print(f"trim_low_ratio = {by_code[0] / icp:.4f}")
    print(f"trim_mid_ratio = {by_code[2] / icp:.4f}")
    print(f"trim_high_ratio = {by_code[3] / icp:.4f}")
    print(f"hold_settle_ns = {settle * 1e9:.1f}")
    for tap, level in zip(taps.NAMES, LEVELS):
        print(f"replica_{tap}_mv = {worst([errors[code, level] for code in CODES]) * 1e3:.2f}")
    for tap in taps.NAMES:
        print(f"tap_{tap}_v = {held[f'tap_{tap}']:.4f}")
        print(f"hold_{tap}_mv = {(held[f'held_{tap}'] - taps.volts(tap, vdd)) * 1e3:.2f}")
    print(f"off_na = {held['off_supply'] * 1e9:.2f}")
    print(f"enable_settle_ns = {enable * 1e9:.1f}")
    print(f"off_vctrl_mv = {held['off_vctrl'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
