import sys
from pathlib import Path

# A bare 'pytest' does not put the checkout on the path, so the package is found from here
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
