import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# lets a bare pytest run from any folder import the gantry package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
