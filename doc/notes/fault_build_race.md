# Fault builds racing on pip

A clean-clone `.ci/run` of commit 3437bb8 failed in the faults check of `signoff/hinlog.toml`,
with every row met. The fault keeper_phase builds with `make layout`, whose order-only `deps`
ran `pip install` while the build of sink_cascode_gate did the same in its own copy of the
tree. Both pips ended in pyenv's shim rehash, and one failed with "cannot rehash:
/root/.pyenv/shims isn't writable", so the build failed and signoff counted no catch.

`make deps` now imports pytest, matplotlib and klayout 0.30.12 first and runs pip only when one
is missing or of another version. A fresh machine still installs them in the first, serial
`make check`, and the fault builds that follow find them in place. The clean-clone run of
b8ce75d passed with all four faults caught.
