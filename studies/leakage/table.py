import argparse
import sys
import tomllib
from pathlib import Path

from wolcellkit.measure.environment import printed_figures
from wolcellkit.provenance import stamp

RESULTS = Path("studies/leakage/results.md")
GENERATED = ("studies/leakage/offsum.md", "studies/leakage/results.md")
PLOT = Path("build/studies/leakage/leakage.png")
PROCESSES = ("tt", "ss", "ff")
FIGURES = ("ileak_q1_na", "ileak_q0_na", "ileak_na", "ileak6t_na")


class StudyError(RuntimeError):
    pass


def corners(config: Path) -> list[dict]:
    """The config's own corners, not those of the files it includes."""
    try:
        found = tomllib.loads(config.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config} cannot be read: {error}") from error
    if not found:
        raise StudyError(f"{config} lists no corners of its own")
    return found


def figures(log: Path) -> dict[str, float]:
    return printed_figures(log, FIGURES, StudyError)


def picoamperes(nanoamperes: float) -> str:
    return f"{nanoamperes * 1000:.2f}"


def table(rows: dict[tuple[str, int], dict[str, float]], temperatures: list[int]) -> list[str]:
    head = "| temp (C) | " + " | ".join(f"8T {process} | 6T {process}" for process in PROCESSES) + " |"
    lines = [head, "|---" * (1 + 2 * len(PROCESSES)) + "|"]
    for temp in temperatures:
        cells = []
        for process in PROCESSES:
            found = rows[(process, temp)]
            value = 1 if found["ileak_q1_na"] >= found["ileak_q0_na"] else 0
            cells += [f"{picoamperes(found['ileak_na'])} ({value})", picoamperes(found["ileak6t_na"])]
        lines.append(f"| {temp} | " + " | ".join(cells) + " |")
    return lines


def plot(rows: dict[tuple[str, int], dict[str, float]], temperatures: list[int], caption: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    for process, colour in zip(PROCESSES, ("tab:green", "tab:blue", "tab:red")):
        for figure_name, style, cell in (("ileak_na", "-", "8T"), ("ileak6t_na", "--", "6T")):
            axes.plot(temperatures, [rows[(process, temp)][figure_name] * 1000 for temp in temperatures],
                      style, color=colour, marker=".", label=f"{cell} {process}")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hold leakage, worse stored value (pA)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=3, fontsize="small")
    figure.text(0.01, 0.005, caption, fontsize=6, color="0.4")
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PLOT, dpi=120)


def main() -> int:
    parser = argparse.ArgumentParser(description="results.md and the plot from a run of the leakage study")
    parser.add_argument("config", type=Path)
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    arguments = parser.parse_args()

    try:
        listed = corners(arguments.config)
        rows = {}
        for corner in listed:
            if corner.get("vdd") != 1.2 or corner.get("process") not in PROCESSES:
                raise StudyError(f"corner {corner.get('name')} is not one of tt, ss and ff at 1.2 V")
            key = (corner["process"], int(corner["temp"]))
            rows[key] = figures(arguments.run / "spec" / "leakage" / corner["name"] / "post.log")
        temperatures = sorted({temp for _, temp in rows})
        for process in PROCESSES:
            for temp in temperatures:
                if (process, temp) not in rows:
                    raise StudyError(f"no corner for {process} at {temp} C")
    except StudyError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1

    names = ",".join(corner["name"] for corner in listed)
    made = stamp("studies/leakage", GENERATED, tools=("ngspice", "signoff"))
    command = f"signoff sim {arguments.config} leakage --corner {names} -j 2 --out {arguments.run}"
    text = [
        f"Written by studies/leakage/table.py from `{command}`, {made}. Do not edit.",
        "",
        "# Hold leakage over temperature: results",
        "",
        "Hold leakage of the extracted cells at 1.2 V, the worse of the two stored values, in pA. It is "
        "all current drawn from the lines held at vdd, which are VDD, BL and BLB for both cells and W for "
        "the 8T. The 8T's worse stored value is in brackets (1 for Q high).",
        "",
    ] + table(rows, temperatures)
    RESULTS.write_text("\n".join(text) + "\n")
    plot(rows, temperatures, f"studies/leakage/table.py on {arguments.run}, {made}")
    print(f"wrote {RESULTS} and {PLOT}: {len(rows)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
