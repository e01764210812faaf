# A pipe hid the signoff verdict from make

The signoff target piped `signoff run` into `tee`, so the recipe took tee's exit status and `make check` passed even when the run was stopped or failed. The first clean-clone run of .ci/run ended with exit 0 although its signoff run had been killed. The target now writes the log to a file, prints it, and exits with signoff's own status, checked with a configuration of a made-up kind, which failed make as it should.
