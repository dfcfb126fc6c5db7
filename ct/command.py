import subprocess


class CommandError(Exception):
    pass


def run(command, log, timeout, **options):
    """Runs a tool, keeps its output in log, and raises unless it exits with 0."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    except FileNotFoundError:
        raise CommandError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CommandError(f"{command[0]} ran past {timeout} s; see {log}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise CommandError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}\n"
                           f"{output[-3000:]}")
    return result.stdout
