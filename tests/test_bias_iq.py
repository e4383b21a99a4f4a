# ----------------------------------------------------------------------------
# test_bias_iq.py  The pair's bias block against the single mixer's
# ----------------------------------------------------------------------------

import os
import re

SPICE = os.path.join(os.path.dirname(__file__), "..", "spice")

# TGP driver devices at twice the single mixer's fingers
DOUBLED = {"xatail", "xain", "xafb", "xrail", "xamir", "xafbld", "xaout", "xasink"}
# second copies of the single mixer's boost branches
COPIES = {"xnbst2": "xnbst", "xndbst2": "xndbst", "xndsw2": "xndsw",
          "xrfbst2": "xrfbst", "xlobst2": "xlobst", "xrfrep92": "xrfrep9", "xlorep92": "xlorep9",
          "xrrfw2": "xrrfw", "xrlow2": "xrlow", "xrfwsw2": "xrfwsw", "xlowsw2": "xlowsw"}
# the stronger pwk release, the pair's own
OWN = {"xwoff"}


def devices(name):
    lines = open(os.path.join(SPICE, f"{name}.spice")).read().splitlines()
    found = {}
    for line in lines:
        if re.match(r"^x\w+\s", line, re.IGNORECASE):
            instance, *rest = line.split()
            found[instance.lower()] = rest
    return found


def values(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def nets(fields):
    return [field for field in fields if "=" not in field]


def test_every_other_device_is_the_single_mixers():
    single, pair = devices("easmix_bias"), devices("easmix_bias_iq")
    assert set(single) - set(pair) == set()
    assert set(pair) - set(single) == set(COPIES)
    for instance, fields in single.items():
        if instance not in DOUBLED | OWN:
            assert pair[instance] == fields, instance


def test_copies_repeat_their_branch():
    pair = devices("easmix_bias_iq")
    for copy, original in COPIES.items():
        assert values(pair[copy]) == values(pair[original]), copy
        assert nets(pair[copy])[-1] == nets(pair[original])[-1]


def test_driver_devices_have_twice_the_fingers_at_the_same_finger_width():
    single, pair = devices("easmix_bias"), devices("easmix_bias_iq")
    for instance in DOUBLED:
        old, new = values(single[instance]), values(pair[instance])
        assert nets(single[instance]) == nets(pair[instance]), instance
        assert new["l"] == old["l"]
        assert int(new.get("nf", 1)) == 2 * int(old.get("nf", 1)), instance
        assert float(new["w"]) == 2 * float(old["w"]), instance


def test_every_mos_has_junction_geometry_from_its_fingers():
    for instance, fields in devices("easmix_bias_iq").items():
        model = nets(fields)[-1]
        if "fet" not in model:
            continue
        geometry = values(fields)
        fingers = int(geometry.get("nf", 1))
        width = float(geometry["w"]) / fingers
        drains, sources = (fingers + 1) // 2, fingers // 2 + 1
        assert float(geometry["ad"]) == round(drains * width * 0.29, 6), instance
        assert float(geometry["as"]) == round(sources * width * 0.29, 6), instance
        assert float(geometry["pd"]) == round(drains * 2 * (width + 0.29), 6), instance
        assert float(geometry["ps"]) == round(sources * 2 * (width + 0.29), 6), instance
