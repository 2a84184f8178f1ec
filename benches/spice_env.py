"""What the project's command benches (noise, model) share to run their own ngspice decks under
signoff: the run's environment and the .spiceinit that loads the kit's compiled device models.
Each function raises the calling bench's own error type, so a bench reports every failure in one
way."""
import os

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def env(name, error):
    """The value of $name, which signoff sets for a command bench; error(...) if it is unset."""
    v = os.environ.get(name, "")
    if not v:
        raise error("$%s is not set (run through signoff)" % name)
    return v


def spiceinit(workdir, error):
    """Writes workdir/.spiceinit: one thread, the kit's OSDI models; error(...) if one is missing."""
    pdk = os.path.join(env("PDK_ROOT", error), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for o in OSDI:
        path = os.path.join(pdk, o)
        if not os.path.isfile(path):
            raise error("missing %s" % path)
        lines.append("osdi %s" % path)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")
