"""Writes predictions.txt beside this file from the predictions of a prediction-check build:

    python -m nutbias.predict build --places tt27,ss-40,sf-40,ff85
    python tests/cases/check_cells/write_predictions.py build/predict/predictions.json COMMIT
"""

import json
import sys
from pathlib import Path


def main(source, commit):
    found = json.loads(Path(source).read_text())
    lines = [f"# Generated at {commit} by python -m nutbias.predict build --places tt27,ss-40,sf-40,ff85 (the "
             "running-point",
             "# model before it was made faster), from build/predict/predictions.json: each cell, place,",
             "# figure and predicted value in full, as the prediction check reads them. The cells' design files beside",
             "# this one were written by the same run (nutbias size, landed at tt and 27 C).",
             "cell place figure value"]
    for key in sorted(found):
        cell, place = key.split("@")
        figures = found[key]
        for name in sorted(figures):
            value = figures[name]
            if isinstance(value, float):
                lines.append(f"{cell} {place} {name} {value!r}")
            elif name == "errors":
                lines += [f"{cell} {place} {figure} none" for figure in sorted(value)]
            elif name == "error":
                lines.append(f"{cell} {place} all none")
    (Path(__file__).parent / "predictions.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
