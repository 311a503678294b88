The logic's self-checking bench goes here. It is not built yet; its rows stand in signoff/pending.
