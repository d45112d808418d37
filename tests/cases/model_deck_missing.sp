model test deck with a missing include
.include tests/cases/model_no_such_file.inc
.end
