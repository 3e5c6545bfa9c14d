set crossed {MA1 MB1}
