"""fe study: tables of the maps logs of the fe variant copies (build/study_d/<NAME>/repo/build/fe_<view>_<cond>.log):
fc_sum.py with the fe prefix.

    python analysis/redesign/f/fe_sum.py NAME [NAME ...]
"""
import runpy
from pathlib import Path

runpy.run_path(str(Path(__file__).with_name("fc_sum.py")), init_globals={"PREFIX": "fe"}, run_name="__main__")
