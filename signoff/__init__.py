"""The main job (make signoff): walks the spec's blocks through flow/blockapi.py.

Room: the highest. It imports blocks/ (by name, from the spec), flow/ and nothing below
knows it."""
