import pytest

from kettlemixer import runs


def test_results_come_back_in_index_order(tmp_path):
    seen = []

    def task(index, folder):
        seen.append(folder.name)
        return index * index

    assert runs.share(11, task, tmp_path, workers=3) == [index * index for index in range(11)]
    assert sorted(set(seen)) == ["worker_0", "worker_1", "worker_2"]


def test_each_worker_keeps_its_own_folder(tmp_path):
    def task(index, folder):
        return folder.name

    folders = runs.share(8, task, tmp_path, workers=4)
    assert folders == [f"worker_{index % 4}" for index in range(8)]


def test_an_error_in_one_task_stops_the_bench(tmp_path):
    def task(index, folder):
        if index == 5:
            raise ValueError("draw 5 failed")
        return index

    with pytest.raises(ValueError, match="draw 5"):
        runs.share(9, task, tmp_path, workers=2)
