import glob
import os

from measure.waveform import MeasureError


def sources(folder):
    # packages first, since Icarus and the flow read a package before the modules that import it
    found = sorted(glob.glob(os.path.join(folder, "*.sv")))
    if not found:
        raise MeasureError(f"{folder} holds no SystemVerilog source")
    packages = [path for path in found if path.endswith("_pkg.sv")]
    return packages + [path for path in found if path not in packages]
