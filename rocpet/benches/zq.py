import sys

from rocpet import cpu, spice, zq
from rocpet.benches import driver, zqcal


def tracking(tables, driver_table, vdd):
    """Worst tracking error of the replica against the driver over the codes, pull-up and pull-down."""
    if driver_table["codes"] != list(range(zq.CODE_COUNT)):
        raise zq.ZqError("the driver table does not hold every code in order")
    pull_up, pull_down = zq.replica_ohm(tables, vdd)
    up, up_code = zq.tracking_error_pct(pull_up, driver_table["zpu_ohm"])
    down, down_code = zq.tracking_error_pct(pull_down, driver_table["zpd_ohm"])
    return {"tracking_err_pct": max(up, down), "tracking_pu_pct": up, "tracking_pu_code": up_code,
            "tracking_pd_pct": down, "tracking_pd_code": down_code}


def in_system(prefix, strobe, pu_code, pd_code=None):
    """Straight and swapped trip points of zq_comp on the replica's own outputs, with the strobe source STROBE.

    A replica that no longer tracks the driver can put the trip outside the search range. Its
    figures are then left out, so their rows fail for want of a value, and the bench goes on to
    print the rest (the calibrated impedance among them)."""
    try:
        system = zq.system_offset(pu_code, pd_code, strobe=strobe)
    except zq.ZqError as error:
        print(f"note: {prefix}: {error}; its figures are not printed")
        return {}
    return {
        f"{prefix}_offset_mv": system["offset_mv"],
        f"{prefix}_offset_swapped_mv": system["offset_swapped_mv"],
        f"{prefix}_swap_residual_mv": system["residual_mv"],
    }


def main():
    corner = spice.corner()
    vdd = corner.vdd
    figures = {}

    # REPLICA AGAINST DRIVER
    tables = zq.replica_tables()
    driver_table = driver.impedance_table()
    figures.update(tracking(tables, driver_table, vdd))
    pu_code, pd_code = zq.search_codes(tables, vdd)
    driver_codes = driver.calibrated_codes(driver_table)
    figures.update({
        "zpu_code": pu_code,
        "zpd_code": pd_code,
        "code_margin": min(pu_code, pd_code, zq.CODE_COUNT - 1 - pu_code, zq.CODE_COUNT - 1 - pd_code),
        "zpu_ohm_at_code": driver_table["zpu_ohm"][pu_code],
        "zpd_ohm_at_code": driver_table["zpd_ohm"][pd_code],
        "driver_zpu_code": driver_codes["zpu_code"],
        "driver_zpd_code": driver_codes["zpd_code"],
        "vmid_ratio": tables["vmid_ratio"],
        "pu_copy_diff_pct": tables["pu_copy_diff_pct"],
        "superposition_err_pct": tables["superposition_err_pct"],
    })

    # COMPARATOR ON THE REPLICA
    strobe = zq.strobe_source(1)
    figures.update(in_system("sys", strobe, pu_code))
    figures.update(in_system("sys_pd", strobe, pu_code, pd_code))

    # DISABLED
    figures["off_current_na"] = zq.off_current() * 1e9

    # COMPARATOR ON THE REPLICA'S SOURCE IMPEDANCE
    source = zq.source_networks(tables, vdd, pu_code, corner.rscale)
    strobes = zq.strobe_source(zq.COMPARATORS)
    offset = zq.comparator_offset(source=source, strobe=strobes)
    figures.update({
        "comp_sense_source_ohm": source["sense_ohm"],
        "comp_vmid_source_ohm": source["vmid_ohm"],
        "comp_offset_mv": offset["offset_mv"],
        "comp_offset_swapped_mv": offset["offset_swapped_mv"],
        "comp_swap_residual_mv": offset["residual_mv"],
        "comp_sigma_mv": offset["sigma_mv"],
        "comp_draws": offset["draws"],
        "comp_resolution_mv": offset["resolution_mv"],
        "comp_decision_ps": offset["decision_ps"],
        "strobe_delay_ps": strobe["buffered_delay"] * 1e12,
        "strobe_rise_ps": strobe["buffered_rise"] * 1e12,
        "strobe_source_edge_ps": strobe["edge"] * 1e12,
        "comp_strobe_delay_ps": strobes["buffered_delay"] * 1e12,
        "comp_strobe_rise_ps": strobes["buffered_rise"] * 1e12,
        "comp_strobe_source_edge_ps": strobes["edge"] * 1e12,
        "comp_strobe_error_ps": offset["strobe_error_ps"],
    })

    # MODEL'S CALIBRATION
    cal_zpu, cal_zpd = zqcal.calibrated_codes(corner, tables, offset, spice.workdir())
    cal_zpu_ohm, cal_zpd_ohm = zqcal.impedance_at_codes(driver_table, cal_zpu, cal_zpd)
    figures.update({
        "cal_zpu_code": cal_zpu,
        "cal_zpd_code": cal_zpd,
        "cal_zpu_ohm": cal_zpu_ohm,
        "cal_zpd_ohm": cal_zpd_ohm,
    })

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
