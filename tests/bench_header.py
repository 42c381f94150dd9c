# ---------------------------------------------------------------------------------------------------------------
# bench_header.py                       sign-off's bench header for tests
# ---------------------------------------------------------------------------------------------------------------

PDK = "/opt/pdk/sky130A/libs.tech/combined"


def signoff_header(folder, process="tt", temp=25, vdd=3.3):
    """A header in the form of the one sign-off hands to a command bench."""
    lines = [f"* {process}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                           ("corner_factor", 1), ("process_mc_factor", 1),
                                                           ("mismatch_factor", 1))]
    lines += [f".include {PDK}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
               "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_typical__cap_typical.spice",
              f".include {PDK}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
