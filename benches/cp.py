"""Charge pump currents, matching, trim, Icp times the filter's R, and hold settling."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import measure, spice, waves
from asaro.pump import match_pct, resistance

LEVELS = (0.5, 0.9, 1.3)
CODES = (0, 1, 2, 3)
NOMINAL_CODE = 1
HOLD_BAND = 0.010
INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def name(direction, code, level):
    return f"{direction}_c{code}_{round(level * 10):02d}"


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
    tap = vdd * 0.9 / 1.8
    run = f"cp_hold_{'low' if start == 0 else 'high'}"
    control = ["tran 0.5n 600n", "set wr_singlescale", "set wr_vecnames", f"wrdata {run}.txt v(vctrl)"]
    spice.run(run, spice.deck(run, "benches/cp_hold.sp", {"start": start}, INCLUDES, control))
    table = waves.read(spice.folder() / f"{run}.txt")
    return measure.settling(table["time"], table["v(vctrl)"], tap, HOLD_BAND, 0.0)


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

    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"r_filter_kohm = {r_filter / 1e3:.4f}")
    print(f"icp_r_v = {icp * r_filter:.4f}")
    print(f"match_pct = {match_pct(up, down):.3f}")
    print(f"trim_low_ratio = {by_code[0] / icp:.4f}")
    print(f"trim_mid_ratio = {by_code[2] / icp:.4f}")
    print(f"trim_high_ratio = {by_code[3] / icp:.4f}")
    print(f"hold_settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    main()
