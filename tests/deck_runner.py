import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_deck(text, tmp_path):
    """ngspice's result and the figures it printed as name = number."""
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
