import sys
from pathlib import Path

# the project's tools are imported by their tests
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
