import sys


def report(program, benches, argv, no_figure, failure):
    """Run the bench that argv names and print its figures.

    An exception in no_figure means that the circuit did not do what is measured, so the bench prints a
    comment and no figure, and the row stays unmeasured. An exception in failure is the bench's own
    failure and gives exit code 1.
    """
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]]()
    except no_figure as error:
        print(f"# {argv[1]}: no figure, the circuit did not do what is measured: {error}")
        return 0
    except failure as error:
        print(f"{program} {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
