# ----------------------------------------------------------------------
# sizing_worker.py   One worker of a shared study, cheap objective
# ----------------------------------------------------------------------

import sys
import time

from farpaircells.study import sizing

TRIALS = 12


def objective(worker):
    def run(trial):
        point = sizing.suggest(trial, "plain")
        trial.set_user_attr("worker", worker)
        for row in sizing.CONSTRAINTS:
            trial.set_constraint(row, -1.0)

        # a pause so that the two workers' trials interleave
        time.sleep(0.2)
        return point["load1"] / 100.0, point["nf1"] / 10.0
    return run


if __name__ == "__main__":
    journal, worker = sys.argv[1], int(sys.argv[2])
    sizing.work(journal, "shared", "tpe", TRIALS, 1, objective(worker), worker)
