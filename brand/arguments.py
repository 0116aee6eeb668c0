# ----------------------------------------------------------------------------
# arguments.py    Design variant option of the reading commands
# ----------------------------------------------------------------------------


def take_variant(arguments, variants, default, error):
    """The design named by --variant NAME or --variant=NAME, and the other arguments."""
    chosen, rest = default, []
    remaining = list(arguments)
    while remaining:
        argument = remaining.pop(0)
        if argument == "--variant" or argument.startswith("--variant="):
            name = argument.partition("=")[2] if "=" in argument else (remaining.pop(0) if remaining else "")
            if name not in variants:
                raise error(f"unknown variant {name!r}, one of {', '.join(variants)}")
            chosen = variants[name]
        else:
            rest.append(argument)
    return chosen, rest
