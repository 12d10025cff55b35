UI = 1 / 1.2e9
EDGE = 40e-12


def number(value):
    # Full precision: a rounded period puts one phase's edge zeptoseconds from another's, and ngspice
    # then steps through the gap at about 1e-21 s.
    return repr(float(value))


def tx_pwl(bits, ui=UI, edge=EDGE, swing=0.8, start=0.0):
    """PWL strings for the EMF nodes emfp and emfn of bench_tx.

    Both EMFs sit at 0 V until start. Bit n then occupies
    [start + n*ui, start + (n+1)*ui): every change of level begins at the
    start of its bit and takes edge (0 to 100%). A one drives emfp to
    +swing/2 and emfn to -swing/2, so the EMF swings 2*swing peak to peak
    differentially and a matched 100 ohm load sees swing. The last level is
    held after the last bit.
    """
    levels = []
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"a bit must be 0 or 1, not {bit!r}")
        levels.append(swing / 2 if bit else -swing / 2)
    if not levels:
        raise ValueError("no bits to send")
    if not (ui > 0 and 0 < edge < ui and swing > 0 and start >= 0):
        raise ValueError(f"need ui > edge > 0, swing > 0 and start >= 0 (ui={ui}, edge={edge}, swing={swing}, start={start})")

    points = [(0.0, 0.0)]
    level = 0.0
    for index, target in enumerate(levels):
        if target == level:
            continue
        begin = start + index * ui
        if begin > points[-1][0]:
            points.append((begin, level))
        points.append((begin + edge, target))
        level = target

    positive = " ".join(f"{number(time)} {number(value)}" for time, value in points)
    negative = " ".join(f"{number(time)} {number(-value)}" for time, value in points)
    return f"PWL({positive})", f"PWL({negative})"


def phase_sources(delay, stop, vdd_param="vdd"):
    """SPICE lines for the bench phases ckp, ckn, ck2 and ck4.

    Each phase is a PULSE EMF from 0 to {vdd_param} with 40 ps edges on the
    node emf_<phase>, driven through bench_clk onto the node <phase>. Every
    phase starts its first rising edge (ckn its first falling edge) at delay,
    so ck2 rises with every other ckp rise and ck4 with every other ck2 rise.
    The duty cycle is 50% at the 50% crossings.
    """
    if not (delay >= 0 and stop > delay + 4 * UI):
        raise ValueError(f"need 0 <= delay and one ck4 period before stop (delay={delay}, stop={stop})")

    high = "{" + vdd_param + "}"
    lines = []
    for name, period, first, second in (
        ("ckp", UI, "0", high),
        ("ckn", UI, high, "0"),
        ("ck2", 2 * UI, "0", high),
        ("ck4", 4 * UI, "0", high),
    ):
        width = period / 2 - EDGE
        lines.append(
            f"Vemf_{name} emf_{name} 0 PULSE({first} {second} {number(delay)} {number(EDGE)} "
            f"{number(EDGE)} {number(width)} {number(period)})"
        )
    for name in ("ckp", "ckn", "ck2", "ck4"):
        lines.append(f"Xsrc_{name} emf_{name} {name} bench_clk")
    return lines
