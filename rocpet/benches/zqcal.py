from rocpet import impedance, params, zq
from rocpet.benches import train

TABLES = ("lane", "zq_replica", "zq_comp")
COMMENTS = [
    "Tables of the model's calibration at one corner, written by the zq bench from its own replica and comparator decks.",
]


class CalibrationError(RuntimeError):
    pass


def calibrated_codes(corner, tables, offset, folder):
    """Codes that the logic's calibration finds on the model, from the replica TABLES and zq_comp's OFFSET."""
    results = {"zq_replica": zq.model_keys(tables), "zq_comparator": offset}
    path = folder / "calibration_params.txt"
    params.write(path, train.parameter_tables(corner, results, "zq", TABLES), COMMENTS, required=TABLES)
    values, _ = train.run_model(path, folder, ["--calibrate-only"], name="model_calibration",
                                keys=["zpu", "zpd", "cal_done"])
    if int(values["cal_done"]) != 1:
        raise CalibrationError("the model's calibration did not finish")
    return int(values["zpu"]), int(values["zpd"])


def impedance_at_codes(driver_table, zpu, zpd):
    """Pull-up and pull-down impedance of tx_driver at the codes ZPU and ZPD of a driver table."""
    if driver_table.get("codes") != list(range(impedance.CODE_COUNT)):
        raise CalibrationError("the driver table does not hold every code in order")
    for name in ("zpu_ohm", "zpd_ohm"):
        if len(driver_table.get(name, ())) != impedance.CODE_COUNT:
            raise CalibrationError(f"the driver table holds no {name} for every code")
    for name, code in (("zpu", zpu), ("zpd", zpd)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < impedance.CODE_COUNT:
            raise CalibrationError(f"{name} code {code!r} lies outside 0 to {impedance.CODE_COUNT - 1}")
    return float(driver_table["zpu_ohm"][zpu]), float(driver_table["zpd_ohm"][zpd])
