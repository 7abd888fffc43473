# Name of the model bench script

The model bench's script is benches/model_bench.py rather than benches/model.py. Python puts the script's own folder first on the path, so a benches/model.py would be found before the model/ folder. The loop bench's `from model import loop` would then import the bench script instead of model/loop.py and fail.
