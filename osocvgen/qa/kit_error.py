# Error against the kit

import statistics


def signed_error(own, kit):
    """(own - kit) / kit in %, with a floor of one femtosecond on the kit's value."""
    return 100 * (own - kit) / max(abs(kit), 1e-3)


def figures(errors):
    return {"entries": len(errors), "signed": statistics.median(errors),
            "absolute": statistics.median(abs(e) for e in errors)}
