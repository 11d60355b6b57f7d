import os


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def osdi_model():
    path = os.path.join(setting("PDK_ROOT"), "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(path):
        raise BenchError(f"the kit's BSIM-CMG model {path} does not exist")
    return path
