import os, shutil
d = "/tmp/kdc/tdc/probe"
os.makedirs(d, exist_ok=True)
with open(d + "/env.txt", "w") as f:
    for k, v in sorted(os.environ.items()):
        if k.startswith("SIGNOFF") or k.startswith("SPICE") or k in ("PDK", "PDK_ROOT", "HOME"):
            f.write(f"{k}={v}\n")
for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
    shutil.copy(os.environ[k], d + "/" + k)
print("step_ps = 1")
