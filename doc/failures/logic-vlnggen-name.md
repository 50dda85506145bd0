# vlnggen wrote its library as a hidden file

vlnggen names the shared library after the first source whose name ends in `.v`. Our sources all end in `.sv`, so it found no name and wrote `.so` and `_obj_dir` into the build folder, and a deck asking for `./caddis_cosim.so` could not load it.

tests/rtl/cosim.sh builds in its own folder under build/rtl/cosim and renames `.so` to `caddis_cosim.so` afterwards. Any other deck that builds the logic must do the same. No corner is involved.
