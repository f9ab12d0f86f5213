"""Fan-out of independent runs over a concurrent.futures.Executor.

Default: a local process pool with one worker per core. Each job is a pure function of its
arguments; results come back in the order of the jobs. Progress goes to stderr, one line per
finished run. The first failed job cancels the rest and its error is raised again.
"""

import concurrent.futures
import os
import sys


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def run_all(function, jobs, labels, workers=None, executor=None, stream=sys.stderr, tag="torsiz"):
    """[function(*job) for job in jobs], run on executor (default: a process pool of workers)."""
    jobs = list(jobs)
    own = executor is None
    if own:
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(workers or cores(), len(jobs) or 1)))
    results = [None] * len(jobs)
    futures = {}
    try:
        futures = {executor.submit(function, *job): index for index, job in enumerate(jobs)}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            done += 1
            print(f"{tag}: run {done} of {len(jobs)} done: {labels[index]}", file=stream, flush=True)
    except BaseException:
        for future in futures:
            future.cancel()
        raise
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    return results
