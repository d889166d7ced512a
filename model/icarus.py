# ==============================================================================
# icarus.py: compile SystemVerilog with the kit's standard-cell models
# ==============================================================================
# rtl/seq.sv instances the kit's clock gate, sg13g2_lgcp_1. Icarus reads the
# kit's cell models as libraries and only without specify blocks; its messages
# about the kit's own files are left out of what a failure reports.
import os
import subprocess


class IcarusError(Exception):
    pass


def cell_libraries():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    files = [os.path.join(folder, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    for path in files:
        if not os.path.isfile(path):
            raise IcarusError(f"kit cell model missing: {path}")
    return files


def compile_sv(sources, vvp):
    """Compile sources into vvp; raise IcarusError with the compiler's own
    messages (the kit's files aside) when it fails."""
    command = ["iverilog", "-g2012", "-gno-specify", "-Wall", "-o", vvp] + list(sources)
    for library in cell_libraries():
        command += ["-l", library]
    result = subprocess.run(command, capture_output=True, text=True)
    kit = os.path.dirname(cell_libraries()[0])
    messages = "\n".join(line for line in (result.stdout + result.stderr).splitlines()
                         if kit not in line)
    if result.returncode != 0:
        raise IcarusError("iverilog failed:\n" + messages)
    return vvp
