# Fault build failed on the kit's temporary file

In .ci/run at commit 7ecd2cc the build of the planted fault no_minimum_sink failed, so signoff counted the fault as not caught: the kit's PCell library (sg13g2_pycell_lib) raised FileNotFoundError for /tmp/via_stack_code_pre.py. The same fault was caught in the run at e6a1ad7.

The library writes each preprocessed PCell module to one fixed name in the temporary folder, loads it and deletes it. signoff builds the planted faults in copies of the project side by side, and two of those builds (no_minimum_sink and cc_to_x, both of which run `make layout`) started KLayout at nearly the same time, so one deleted the file that the other was about to load.

Fix: the Makefile runs KLayout for the layout and the pictures with TMPDIR set to the build folder's own tmp, which the library's tempfile.gettempdir() follows, so every copy of the project writes these files apart. `make layout` at the fix draws every block unchanged. A whole .ci/run has not been run since the fix.
