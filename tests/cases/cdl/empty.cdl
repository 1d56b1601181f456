* garbled: comments only
