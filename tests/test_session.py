import pytest

from wellsized import spice

CIRCUIT = "* divider\nvin in 0 1.0\nr1 in out 1k\nr2 out 0 3k\n.end\n"


@pytest.fixture
def session(tmp_path):
    (tmp_path / "divider.sp").write_text(CIRCUIT)
    opened = spice.Session(tmp_path, "divider")
    opened.block(["set num_threads=1", "source divider.sp"], "load", tmp_path / "load.log")
    yield opened
    opened.kill()


def test_values_of_a_block(session, tmp_path):
    values, log = session.block(["op", 'echo "vout = $&v(out)"', "destroy all"], "op", tmp_path / "op.log",
                                ["vout"])
    assert values["vout"] == pytest.approx(0.75)
    assert "vout = " in log.read_text()


def test_a_block_larger_than_the_pipe_buffers(session, tmp_path):
    # About 85 kB of commands and more of output, past a pipe's 64 kB either way
    commands = []
    for index in range(1500):
        commands += [f"alter vin {1 + index / 1000}", "op", f'echo "v{index} = $&v(out)"', "destroy all"]
    values, _ = session.block(commands, "many", tmp_path / "many.log", [f"v{index}" for index in range(1500)])
    assert values["v1499"] == pytest.approx(0.75 * 2.499)


def test_a_failed_measure_names_the_block_and_its_log(session, tmp_path):
    commands = ["tran 1n 10n", "meas tran never when v(out)=5 rise=1", 'echo "never = $&never"']
    with pytest.raises(spice.SpiceError) as error:
        session.block(commands, "a block", tmp_path / "never.log", ["never"])
    message = str(error.value)
    assert message.startswith("a block: ngspice printed no value for never (meas tran never when")
    assert message.endswith(f"see {tmp_path / 'never.log'}")


def test_an_error_line_fails_though_every_value_came(session, tmp_path):
    commands = ["op", 'echo "vout = $&v(out)"', "alter rmissing 1"]
    with pytest.raises(spice.SpiceError, match="printed 'Error: no such device or model name rmissing'"):
        session.block(commands, "a block", tmp_path / "error.log", ["vout"])


def test_ngspice_that_ends_fails(session, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice exited with status"):
        session.block(["quit"], "a block", tmp_path / "quit.log")


def test_close_ends_the_process(session):
    session.close()
    assert session.process.returncode == 0
