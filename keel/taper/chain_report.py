from keel.taper import chains
from keel.taper.report import alpha_text, fixed, heading, list_table

# The paper's C_L/C_0 of its category examples (Figs. 12 to 14), for context only
PAPER_RATIOS = {1: 0.87, 2: 1.2, 3: 5.0}


def lightest(runs):
    """Rows of the best tapered delay against alpha = 1 at each stack and corner's least r."""
    grouped = {}
    for row in runs:
        grouped.setdefault((row["stack"], row["corner"]), []).append(row)
    body = []
    for (stack, corner), rows in sorted(grouped.items()):
        least = min(row["r"] for row in rows)
        delays = {row["alpha"]: row["delay_ns"] for row in rows if row["r"] == least}
        if 1.0 not in delays or len(delays) < 2:
            raise ValueError(f"{stack} at {corner}: r = {least:g} lacks alpha = 1 or a tapered alpha")
        best = min(sorted(alpha for alpha in delays if alpha != 1.0), key=lambda alpha: delays[alpha])
        body.append([stack, corner, fixed(least, 3), alpha_text(best),
                     f"{fixed(100 * (delays[best] / delays[1.0] - 1), 3)} %"])
    return body


def section(c0_rows, result, kpex_rows, misses):
    """rst lines of C_0, the load categories, the plateau and the second extraction."""
    from keel.taper import kpex

    lines = heading("Bare chains", "-")
    lines += [
        "Each stack's bare chain (keel_hv_chain3n, keel_hv_chain4n and keel_hv_chain3p) is drawn by the gates' own "
        "chain routine at every alpha of the gate study, with each gate on a pin and only the test load on the "
        "output, and extracted through build/taper/taper_study.toml. The chains follow Section VI and Appendix A of "
        "*Channel Width Tapering of Serially Connected MOSFET's with Emphasis on Power Dissipation*.",
        "",
    ]

    # C_0
    lines += heading("C_0", "~")
    lines += [
        "C_0 is the charge over swing of the node above the rail device of the untapered chain, held at the Region 1 "
        "bias (all gates on, the output at the far rail, the inner nodes at the near rail) and swung by 0.1 V and "
        "back, so that the channel current cancels. Beside it are the same node with the gates off and equation (3) "
        "with our own geometry (W_0 and the 0.30 um gap between two gates) and the kit's junction figures over the "
        "same swing. Equation (3) counts the junctions alone, while at the Region 1 bias the node also holds the gate "
        "overlaps and the channel charge of its two conducting devices. The loads below are r times the Region 1 "
        "figure.",
        "",
    ]
    body = [[row["stack"], row["corner"], fixed(row["c0_on_ff"]), fixed(row["c0_off_ff"]), fixed(row["eq3_ff"]),
             fixed(row["c0_on_ff"] / row["eq3_ff"], 3), "pass" if row["within"] else "miss"] for row in c0_rows]
    lines += list_table("C_0 by simulation and by equation (3)",
                        ["stack", "corner", "Region 1 bias (fF)", "gates off (fF)", "equation (3) (fF)",
                         "ratio", "within 1.25"], body)

    # CATEGORIES
    shares = [100 * chains.R_LOW * row["c0_on_ff"] / row["output_ff"] for row in c0_rows]
    examples = ", ".join(f"{ratio:g} (category {number})" for number, ratio in PAPER_RATIOS.items())
    lines += heading("Load categories", "~")
    lines += [
        "All gates step together with a 20 ps edge, and C_L = r C_0 on the output, with C_0 the Region 1 figure "
        "above. At each r a stack is in category 1 where some tapered alpha has a shorter 50 % delay than alpha = 1, "
        "in category 2 where none has but some tapered alpha gives a shorter transition of the chain's edge, and in "
        f"category 3 where both are worse for every tapered alpha. The sweep runs {chains.POINTS} loads from "
        f"r = {chains.R_LOW:g} to {chains.R_HIGH:g}, spaced by ratio, and then {chains.STEPS} bisection steps in log r "
        "find each boundary.",
        "",
        "Our C_L leaves out the output node's own capacitance C_out, while the paper's C_L holds the drain of the top "
        "device and its C_0 is equation (3). Each load is therefore also given on the paper's scale, "
        "(C_L + C_out) / C_0 of equation (3). C_out is the charge over swing of the untapered chain's output with the "
        "gates off and the inner nodes at the near rail, swung from the far rail to the near rail and back, so it "
        "holds the top device's drain junction and gate overlap and the output's wiring. At the lowest r the load is "
        f"{fixed(min(shares), 2)} % to {fixed(max(shares), 2)} % of C_out, so a lower r would hardly move the total "
        f"load. The paper's examples sit at C_L/C_0 = {examples}, with its own process, for context only.",
        "",
    ]
    body = [[row["stack"], row["corner"], fixed(row["c0_on_ff"]), fixed(row["output_ff"]), fixed(row["eq3_ff"]),
             f"{fixed(chains.paper_ratio(chains.R_LOW * row['c0_on_ff'], row['output_ff'], row['eq3_ff']), 3)} to "
             f"{fixed(chains.paper_ratio(chains.R_HIGH * row['c0_on_ff'], row['output_ff'], row['eq3_ff']), 3)}"]
            for row in c0_rows]
    lines += list_table("Output capacitance and the paper's scale",
                        ["stack", "corner", "C_0 (fF)", "C_out (fF)", "equation (3) (fF)", "paper scale of the sweep"],
                        body)
    grouped = {}
    for row in result["categories"]:
        grouped.setdefault((row["stack"], row["corner"]), []).append(row)
    for (stack, corner), rows in sorted(grouped.items()):
        body = [[fixed(row["r"], 3), fixed(row["load_ff"], 3), fixed(row["paper"], 3), str(row["category"])]
                for row in rows]
        lines += list_table(f"{stack} at {corner}", ["r", "C_L (fF)", "paper scale", "category"], body)
    body = [[row["stack"], row["corner"], f"{row['from']} to {row['to']}", fixed(row["r_low"], 3),
             fixed(row["r_high"], 3), fixed(row["r"], 3), fixed(row["paper"], 3)] for row in result["boundaries"]]
    lines += list_table("Boundaries", ["stack", "corner", "categories", "r below", "r above", "boundary r",
                                       "paper scale"], body or [["none", "", "", "", "", "", ""]])
    lines += [
        "The rule takes any shorter delay as category 1, so the table below gives how much shorter the best tapered "
        "delay is at the lightest load of the sweep.",
        "",
    ]
    lines += list_table("Delay gain at the lightest load", ["stack", "corner", "r", "best tapered alpha",
                                                            "50 % delay against alpha = 1"], lightest(result["runs"]))

    # PLATEAU
    lines += heading("Plateau voltage", "~")
    lines += [
        "At the largest r, V_X(n-1), the source of the output device, is read where its slope is least while the "
        "output device is saturated. Equation (A.4) takes beta/n for the n linear devices and V_T0 from a DC run of "
        "the output device at the corner. (A.4) holds for an untapered chain, so the same current balance (A.3) with "
        "each linear device's own beta is given beside it. That column explains part of the tapered variants' "
        "errors and does not replace them; every error past 10 % against (A.4) is a miss.",
        "",
    ]
    body = []
    for row in result["plateaus"]:
        value = row.get("plateau_v")
        body.append([row["stack"], alpha_text(row["alpha"]), row["corner"], fixed(row["vt0"], 3),
                     "none" if value is None else fixed(value, 3), fixed(row["a4_v"], 3),
                     "none" if row.get("error_a4") is None else f"{fixed(100 * row['error_a4'], 3)} %",
                     fixed(row["balance_v"], 3),
                     "none" if row.get("error_balance") is None else f"{fixed(100 * row['error_balance'], 3)} %"])
    lines += list_table("Plateau against (A.4) and the tapered balance",
                        ["stack", "alpha", "corner", "V_T0 (V)", "plateau (V)", "(A.4) (V)", "error",
                         "tapered balance (V)", "error"], body)

    lines += kpex.section(kpex_rows)

    lines += heading("Misses of the bare chains", "~")
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines.append("")
    return lines
