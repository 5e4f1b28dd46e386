import os

import pytest

from oltherm.runs import JobFailed, Pool


def test_job_that_cannot_be_sent_fails_and_the_pool_goes_on(tmp_path):
    with Pool(1, tmp_path / "runs") as pool:
        # a lambda does not pickle
        with pytest.raises(JobFailed, match="not sent"):
            pool.submit(len, lambda: None).result(timeout=30)
        assert pool.submit(os.getpid).result(timeout=30) != os.getpid()
