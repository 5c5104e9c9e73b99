# The project's EN-step bound as a goal measured nothing

Symptom: the clean-clone CI run of commit 60fe92b ended SIGNOFF FAIL on the goals check: "this
run measured no figure buf.cin_step_af; it has spec.lock_typical, spec.power". The buf bench
did print cin_step_af at every corner.

Cause: a [[goal]] bounds a figure of the whole run (the report's figures, spec.ROW for rows
judged at one corner), not a bench's line at each corner.

Fix: the bound (second review, case 2: at most 15 aF a side) is a [[spec]] row of the project's
own configuration, cin_step, on figure buf.cin_step_af at every corner; `signoff sim
signoff/pll.toml buf --corner tt` judges it (1.05 aF, schematic).

The same run also showed that slow and fast runs of every deck bench were at 27 C
(docs/notes/bench-temp-override.md): signoff's spec check reported it on each of those rows.
