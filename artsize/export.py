import os
from pathlib import Path

import numpy as np
import scipy.io

from artsize.lookup import Table
from artsize.tables import QUANTITIES, TableError, read_record

KELVIN = 273.15

# The starter kit names the threshold VT and orders every array (L, VGS, VDS, VSB).
KIT_NAMES = {name: "VT" if name == "VTH" else name for name in QUANTITIES}
KIT_ORDER = (0, 2, 3, 1)


def read_table(path):
    """The axes, arrays and record of one table folder, refused as Table refuses it. The
    arrays are memory-mapped, and kit_struct checks each value as it copies it."""
    path = Path(path)
    if path.is_file():
        raise TableError(f"{path}: a file, where a table is now a folder of arrays; rebuild the table with artsize tables")
    if not path.is_dir():
        raise TableError(f"{path}: no table folder there")
    stored = read_record(path)
    try:
        data = Table(stored["device"], stored["corner"], stored["temp"], folder=path.parent.parent, kit=stored["kit"])
    except KeyError as error:
        raise TableError(f"{path}: its record lacks {error}") from None
    if data.path.resolve() != path.resolve():
        raise TableError(f"{path}: its record names {data.path.name} in {data.device.name}, not this folder")
    return data.axes, data.data, data.record


def kit_struct(axes, arrays, table_record):
    """One table as the fields of the starter kit's device struct."""
    device = table_record["device"]
    info = (
        f"{device} at corner {table_record['corner']}, {table_record['temp']} C, "
        f"kit {table_record['kit']} (model hash {table_record['kit_hash']}), "
        f"one finger {table_record['finger_width_nm'] / 1000:g} um wide, "
        "written by artsize from its table"
    )
    if table_record.get("model", "").startswith("sky130_fd_pr__pfet"):
        info += ", with voltages and currents as magnitudes"
    fields = {
        "INFO": info,
        "CORNER": table_record["corner"],
        "TEMP": float(table_record["temp"]) + KELVIN,
        "NFING": 1.0,
        "L": axes["L"],
        "W": table_record["finger_width_nm"] / 1000,
        "VGS": axes["VGS"],
        "VDS": axes["VDS"],
        "VSB": axes["VSB"],
    }
    for name in QUANTITIES:
        values = np.ascontiguousarray(np.transpose(arrays[name], KIT_ORDER))
        if not np.all(np.isfinite(values)):
            raise TableError(f"{device} at {table_record['corner']}, {table_record['temp']} C: a value of {name} is not finite")
        fields[KIT_NAMES[name]] = values
    return device, fields


def export_mat(table_path, mat_path=None):
    """Write one table for pygmid and the starter kit's MATLAB scripts. Returns the path written."""
    table_path = Path(table_path)
    mat_path = Path(mat_path) if mat_path else table_path.with_name(f"{table_path.name}.mat")
    device, fields = kit_struct(*read_table(table_path))
    mat_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = mat_path.with_name(f".{mat_path.stem}.{os.getpid()}.tmp.mat")
    try:
        with open(temporary, "wb") as handle:
            scipy.io.savemat(handle, {device: fields}, oned_as="column")
        os.replace(temporary, mat_path)
    finally:
        temporary.unlink(missing_ok=True)
    return mat_path
