import resource


def seconds():
    """User and system CPU of this process and of every child process it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def figure():
    """The bench's own CPU as a printed figure, in seconds."""
    return f"cpu_total_s = {seconds():.1f}"
