"""Edge count of the core bench: one edge of q, of the same sense, for every edge of IN."""

from benches.function_post import judge

SETTLED = 0.5e-6

if __name__ == "__main__":
    judge("core.txt", "v(q)", SETTLED)
