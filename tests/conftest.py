import sys
from pathlib import Path

# The checks import their shared modules (kit_layers) as siblings.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
