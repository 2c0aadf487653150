# ==============================================================================
# test_model_install.py       Packaged model in a fresh environment
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
README  = ROOT / "model" / "README.md"
RECORD  = Path("tests") / "cases" / "model_params_tt.json"
PASSED  = ("PIP_INDEX_URL", "PIP_EXTRA_INDEX_URL", "PIP_CERT", "PIP_DEFAULT_TIMEOUT", "PIP_TRUSTED_HOST",
           "SSL_CERT_FILE", "http_proxy", "https_proxy", "no_proxy", "HTTP_PROXY", "HTTPS_PROXY", "NO_PROXY")


def usage_commands():
    """The command lines of the README's usage section, in order."""
    text = README.read_text()
    start = text.index("## 5. Usage")
    end = text.find("\n## ", start + 1)
    section = text[start:end if end > 0 else len(text)]
    return [line.strip() for line in section.splitlines() if line.startswith(("    pip ", "    python "))]


def test_readme_names_the_install_and_the_example():
    commands = usage_commands()
    assert commands[0] == "pip install ./model"
    assert any(command.startswith("python model/examples/channel_report.py") for command in commands)
    assert any(command.startswith("python -m gamrel_model") for command in commands)


def test_fresh_install_runs_the_readme_example(tmp_path):
    # a copy of the package and the example record, so that the build leaves the tree alone
    shutil.copytree(ROOT / "model", tmp_path / "model",
                    ignore=shutil.ignore_patterns("__pycache__", "build", "*.egg-info"))
    (tmp_path / RECORD).parent.mkdir(parents=True)
    shutil.copy(ROOT / RECORD, tmp_path / RECORD)
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", str(venv)], check=True, timeout=300)

    # empty HOME, no PYTHONPATH, and a PATH of the environment alone, which holds no circuit simulator
    home = tmp_path / "home"
    home.mkdir()
    env = {"HOME": str(home), "PATH": str(venv / "bin"), "TMPDIR": str(tmp_path), "LANG": "C.UTF-8",
           "PIP_DISABLE_PIP_VERSION_CHECK": "1", "PIP_NO_CACHE_DIR": "1"}
    env.update({name: os.environ[name] for name in PASSED if name in os.environ})
    assert shutil.which("ngspice", path=env["PATH"]) is None
    python = str(venv / "bin" / "python")

    outputs = []
    for command in usage_commands():
        words = command.split()
        words = [python, "-m", "pip", *words[1:]] if words[0] == "pip" else [python, *words[1:]]
        result = subprocess.run(words, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, f"{command}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        outputs.append(result.stdout)

    where = subprocess.run([python, "-c", "import gamrel_model; print(gamrel_model.__file__)"], cwd=home, env=env,
                           capture_output=True, text=True, timeout=120, check=True).stdout
    assert str(venv) in where
    printed = "\n".join(outputs)
    assert "bandwidth_mhz = " in printed and "jitter_ps_estimate = " in printed
    assert "bandwidth " in printed and "lock time " in printed
