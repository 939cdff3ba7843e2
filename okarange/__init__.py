# okarange-tia measurement code
