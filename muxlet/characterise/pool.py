import heapq
import itertools
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from muxlet.characterise import deck as decks


def run_tasks(tasks, jobs):
    """Run the decks of tasks on a pool of jobs workers. A task is a generator that yields
    a list of decks and resumes once all of them have run. Decks of a lower rank start
    first. The first failure, of a deck or of a task, starts no more decks and is raised
    once the started ones have ended."""
    order = itertools.count()
    ready = []  # (rank, order, deck, task)
    left = {}  # task -> decks of its batch not yet run
    ranks = {}
    failure = None

    def advance(task):
        for batch in task:
            if batch:
                left[task] = len(batch)
                for deck in batch:
                    heapq.heappush(ready, (ranks[task], next(order), deck, task))
                return

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        try:
            for rank, task in tasks:
                ranks[task] = rank
                advance(task)
            while ready or running:
                while ready and len(running) < jobs:
                    _, _, deck, task = heapq.heappop(ready)
                    running[pool.submit(decks.run, deck)] = task
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    task = running.pop(future)
                    future.result()
                    left[task] -= 1
                    if not left[task]:
                        advance(task)
        except BaseException as error:
            failure = error
            ready.clear()
            wait(running)
        if failure is not None:
            raise failure
